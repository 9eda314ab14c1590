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

The fault patches the integrator1 netlist, which is still schematic. Once the integrator
networks are drawn, it must move into their layout script.
