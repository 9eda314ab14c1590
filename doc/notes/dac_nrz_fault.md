# The NRZ fault and the comparator's operating point

The planted fault `tests/faults/dac_nrz.patch` makes the DAC ignore phi. Now that rto_dac is
drawn, the patch goes into `layout/rto_dac.tcl`: the column of xgpp and xgnp takes pd on its
gate line in place of phib, so the gated phase phig only inverts pd and stays high while pd is
low. Every switch then follows the bit alone, and the fault entries in `signoff/rto_sdm.toml`
and `signoff/rto_dac.toml` rebuild the layout with `make layout`.

On the first cut of the drawn DAC the fault was not caught. `dac_isi` printed no value at any
corner, because the post found the first integrator railed (v1p from 0.707 to 0.988 V at tt),
and a run with no value is no catch.

The cause lay at the operating point, before the first clock edge. Since the comparator took its
power-down pin, its operating point resolves to q high and qb low (1.00 V and 0.00 V at tt).
Before, both sat at 0.507 V. A latch has no preferred state there, so the solver's choice decides
it. An NRZ DAC drives its resistors at that point, one side from vrefp and the other from vrefn,
and the integrator has no DC path from its output to its summing node, so the operating point
already had v1p at 0.985 V and v1n at 0.012 V. The bit pattern has a zero mean, so the
integrator never came back.

| Fault run, `dac_isi` at tt | Netlist | Result |
|---|---|---|
| schematic patch on commit 76b79a4, before the power-down pin | schematic | isi_pct 1.380 % |
| schematic patch on commit f33166b | schematic | no value, v1p railed |
| layout patch on commit 0c2f00e | extraction | no value at tt, ss_cold and ff_hot, v1p railed |
| layout patch, bench with the initial condition below | extraction | isi_pct 1.684 %, isi0_pct 1.656 % |

Runs: each from a scratch copy of the commit with the patch applied, `make layout rtl`, then
`signoff sim -j 1 signoff/rto_sdm.toml dac_isi --corner tt`.

The bench now starts the first integrator at its balance whatever the latch and the DAC do at the
operating point: `.ic` holds v1p, v1n and both summing nodes at the input common mode while the
operating point is solved, and releases them at the start of the run. Holding the outputs alone
was not enough. The summing nodes then sat 0.15 V apart, C1 carried that, and the outputs jumped
to 0.72 and 0.23 V within the first nanoseconds. The healthy DAC does not drive at the operating
point, so the initial condition only fixes where its run starts: isi_pct at tt went from 0.0092 %
to 0.0176 % on the same netlists.
