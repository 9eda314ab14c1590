# The NRZ fault and the comparator's operating point

The planted fault `tests/faults/dac_nrz.patch` makes the DAC ignore phi. Now that rto_dac is
drawn, the patch goes into `layout/rto_dac.tcl`: the column of xgpp and xgnp takes pd on its
gate line in place of phib, so the gated phase phig only inverts pd and stays high while pd is
low. Every switch then follows the bit alone, and the fault entries in `signoff/rto_sdm.toml`
and `signoff/rto_dac.toml` rebuild the layout with `make layout`.

The fault is not caught. `dac_isi` prints no value at any corner, because the post finds the
first integrator railed (v1p from 0.707 to 0.988 V at tt). A run with no value is no catch, so
both configurations list the fault in `signoff/pending`.

The cause lies at the operating point, before the first clock edge. Since the comparator took its
power-down pin, its operating point resolves to q high and qb low (1.00 V and 0.00 V at tt).
Before, both sat at 0.507 V. An NRZ DAC drives its resistors at that point, one side from vrefp
and the other from vrefn, and the integrator has no DC path from its output to its summing node,
so the operating point already has v1p at 0.985 V and v1n at 0.012 V. The bit pattern has a zero
mean, so the integrator never comes back. A fault that ignores phi cannot avoid this, because the
operating point (phi low, q high) is the same state as the return phase of every 1 in the run.

| Fault run, `dac_isi` at tt | Netlist | Result |
|---|---|---|
| schematic patch on commit 76b79a4, before the power-down pin | schematic | isi_pct 1.380 % |
| schematic patch on commit f33166b | schematic | no value, v1p railed |
| layout patch, this one | extraction | no value at tt, ss_cold and ff_hot, v1p railed |

Runs: each from a scratch copy of the commit with the patch applied, `make layout rtl`, then
`signoff sim -j 1 signoff/rto_sdm.toml dac_isi --corner tt` (all three corners for the layout
patch), and `signoff run signoff/rto_dac.toml --only faults`, which reports "no item of
spec:dac_isi went from pass to fail".

To be caught, the fault needs a bench whose integrator starts near vcm whatever the DAC does at
the operating point (for example an initial condition on v1p and v1n, or q and qb held equal
until the first clock edge), or a comparator whose operating point leaves q and qb equal. The
bench and the comparator are unchanged here.
