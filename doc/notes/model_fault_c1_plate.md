# A circuit fault that the model's SNDR row catches

The diode-load fault moves the model's SNDR by 3.5 to 4 dB and stays above 68 dB (design note
on the diode-load fault), so the faults set needed a second circuit slip that the `sndr` row
catches. It must leave every block figure inside the model's plausibility bounds, because a
model that stops with an error catches nothing. We tried four slips, each on a scratch copy
of commit 185d294 with `signoff sim -j 1 --out build/f-CORNER signoff/rto_sdm.toml model
--corner CORNER`.

| Slip | Where | Result |
|---|---|---|
| ota1_core's tail xmt drawn at a tenth of its width (w = 1.2 instead of 12) | layout script | refused at tt: the first DAC's summing node swings 0.161 V in the pulse-area run, past the model's 0.1 V bound |
| the same tail at a quarter of its width (w = 3) | layout script | refused at ff_hot: 0.108 V on the summing node |
| one plate of C2 left out on each side (3.75 pF) | integrator2 | 69.99 dB at ff_hot, the row still met |
| one plate of C1 left out on each side (5.85 pF) | integrator1 | 66.63 dB at ff_hot, the row failed by 1.4 dB |

A weak first amplifier cannot hold its summing node while the DAC pulse flows, and the
model's DAC block run refuses a summing node that moves by more than 0.1 V, because the
model's linear integrator no longer describes the loop there. So no tail slip large enough
to cost SNDR stays inside the bounds. The C1 plate is the fault (`tests/faults/c1_plate.patch`,
entry `c1_plate` on the `sndr` row). It makes the first integrator a third faster, which
moves the loop's noise-transfer zeros and its stability margin at the fast-RC corner, where
RC is already 20 % low.

## Where the fault is planted

The fault must reach what the `sndr` row simulates. C1 now sits in the leaf cell integrator1_rc
(`netlist/integrator1_rc.spice`), which `signoff/rto_sdm.toml` lists but gives no layout key, so
the model's block runs take the cell's schematic, and the patch leaves out `xc1p4` and `xc1n4`
there. Once integrator1_rc is drawn and gets its layout key in `signoff/rto_sdm.toml`, signoff
simulates the extraction in its place and a netlist patch no longer reaches any row. The fault
then moves into integrator1_rc's layout script, with one plate a side left out of the drawing and
`make layout` as its build line. A drawn cell that stays schematic in `signoff/rto_sdm.toml`
(because it breaks the run-time ceiling) keeps the netlist patch.

| integrator1_rc in `signoff/rto_sdm.toml` | The patch changes | Build line |
|---|---|---|
| listed, no layout key | `netlist/integrator1_rc.spice` | none |
| listed with its layout key | integrator1_rc's layout script | `make layout` |

The remade patch was applied to a scratch worktree of commit 3fd0971, and the model bench run
there at ff_hot (`signoff sim -j 1 --out build/model-ff_hot signoff/rto_sdm.toml model --corner
ff_hot`) measured C1 at 5.177 pF on both sides at its ports and gave 66.57 dB, below the 68 dB
row. The unpatched commit gives 6.902 pF and 71.32 dB there.
