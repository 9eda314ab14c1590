# RTO delta-sigma modulator: design and verification

This document is for the designer who changes the IP. The datasheet gives what the IP does and
its results, and the design notes (`doc/notes/`) give each design failure with its cause and fix.

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | `netlist/bias.spice` | self-starting bias with its start-up circuit, vcm divider from the references; pd stops the core (g to vdd, a to vss), takes vbn to vss and vbp to vdd, holds the start-up node at vdd with its kick cut by a series device, and cuts the divider at its vrefn end. Drawn |
| ota1_core, ota2_core | `netlist/ota1_core.spice`, `netlist/ota2_core.spice` | two-stage Miller OTAs, lvt nfet input pair with forward body bias in deep n-well, lvt pfet loads under local common-mode control, mirrored lvt pfet second stage, output CMFB to vcm; both common-mode loops open at the ports. Both are drawn |
| ota1, ota2 | `netlist/ota1.spice`, `netlist/ota2.spice` | each core with its common-mode loops closed (level above) |
| comparator | `netlist/comparator.spice` | clocked latch with an lvt input pair and an SR latch that holds the bit for a period; pd holds its clock low and clears the latch to 0. Drawn |
| rto_dac | `netlist/rto_dac.spice` | two pfet switches to vrefp in an n-well on vrefp, two nfet switches to vrefn, and their gating drivers on a phase that pd holds low, so pd opens all four switches. Drawn |
| level_shifter | `netlist/level_shifter.spice` | lvt nfet pull-downs driven by q and qb against a cross-coupled pfet pair on vdig, and an inverter on vdig that drives the bit (out high for a 1). Drawn |
| integrator1_rc | `netlist/integrator1_rc.spice` | the first integrator's passives: Rin = 400k, Rd1 = 278.5k, C1 = 7.8 pF and the resonator T network of both sides, with their wire estimates |
| integrator2_rc | `netlist/integrator2_rc.spice` | the second integrator's passives: R2 = 400k, Rd2 = 775k, C2 = 5 pF of both sides, with their wire estimates |
| integrator1 | `netlist/integrator1.spice` | ota1 with integrator1_rc (level above) |
| integrator2 | `netlist/integrator2.spice` | ota2 with integrator2_rc (level above) |
| sdm | `netlist/sdm.spice` | the whole modulator with its level shifter (level above) |
| decimator | `rtl/decimator.sv` | sinc3 CIC decimator of ratio 64 or 128 on vdig, 22-bit words with a valid strobe, cleared by pd (SystemVerilog, placed and routed by `flow/run.py`) |

The clock phases, the references and the decimator's supply vdig (1.6 to 1.95 V) come from
outside. The comparator decides on the rising edge of clk, the DAC drives its resistors while phi is
high (0.1 Ts to 0.6 Ts), and the bit changes only while phi is low. pd comes from the digital
domain (vss to vdig) and reaches the analog cells on transistor gates only. The references may be
up before vdd and while it is off or dipping, because the DAC's pfet switches sit in their own
n-well on vrefp (design note on the power-up order).

## Drawn cells

Each drawn cell also has a configuration of its own, which judges it alone: DRC in KLayout's deck
and in Magic's full rules, LVS with netgen, and its rows on the extracted cell at the three
corners.

| Drawn cell | Script | Configuration holds | Area, µm² | Wiring capacitance of its extraction, fF |
|---|---|---|---|---|
| ota1_core | `layout/ota1_core.tcl` | ota1's phase margin in its integrator, the common-mode row at the passive crossing | 34,522 | 1,131 |
| ota2_core | `layout/ota2_core.tcl` | ota2's phase margin in its integrator, its common-mode margin, both at the ends of the input range | 23,542 | 815 |
| bias | `layout/bias.tcl` | the start-up row with the power-down restart case | 29,081 | 1,016 |
| comparator | `layout/comparator.tcl` | the decision time at 1 mV, at most 30 ns, and no wrong sign at 0.2 to 0.87 V (the project's rows) | 937 | 123 |
| rto_dac | `layout/rto_dac.tcl` | `dac_isi` | 483 | 65.0 |
| level_shifter | `layout/level_shifter.tcl` | the rise and fall delays, at most 50 ns (the project's rows) | 142 | 15.4 |

All six end SIGNOFF PASS in CI on commit 2a028fe. In each configuration the other cells of a bench are
schematics, so the modulator's configuration, with every cell extracted, is the one whose figures
the table above gives. ota1_core and ota2_core put their pairs common-centroid in one p-well in
deep n-well, with interdigitated loads and stage-2 devices between end dummies, and their sense,
output-sense and body resistors as single snakes. The bias puts M1 at the centre of a 3 by 3
array of its eight M2 units, interdigitates its pfet mirror between dummies, and draws R and the
vcm divider as snakes, the divider's halves side by side. The comparator's input pair is
common-centroid with a dummy at each end, its latch and set-reset halves are mirror images, a
grounded metal3 line stands between each first-stage output and its latch node, and the clock
lines cross the input lines only at right angles. The DAC's two pfet switches sit side
by side in their own n-well on vrefp, apart from the drivers' n-well on vdd, its two nfet switches
likewise, and dacp and dacn are mirror images. The shifter's pull-downs and cross-coupled pfets
sit side by side, and x and y are routed alike. The README shows the six cells at one scale.

## Model

The model (`model/`) simulates the loop's own equations with parameters from transistor block runs
at the same corner (design note on the model's agreement). On the model run of commit 64dfe1b at
tt (`python3 -m model.terms` on its block figures) it put the loop's mean 1.07 % below
the pulse-area full scale at tt, as the transistors do: 0.174 % FS from the summing-node excursion
acting on Rin and the T network, 0.068 % FS from the 1 kohm source and 0.031 % FS from the T
network's DC path. It also set Rd2 to 775k for the best worst-corner SNDR (`make rd2-trim`, design
note on Rd2).

Four planted faults are caught, each in CI on commit a5917cd: the NRZ DAC (planted in the DAC's layout
script) fails `dac_isi`, the missing contact fails ota1's LVS, one plate of C1 left out on each
side fails the model's SNDR row at ff_hot, and the CIC register one bit short fails
`decimator_bench`. The fifth, ota1_core's stage-1 loads wired as diodes, is a listed miss: it
costs the model 2.1 to 3.1 dB of SNDR in CI on commit c5f216d but leaves it above 68 dB at every
corner (design note on the diode-load fault). Open items stand in `signoff/pending` with their reasons, and `make test`
prints them.

## Benches

Each analog bench is a plain ngspice deck in `bench/`. Signals and clocks come through a real source
impedance (1 kohm a side on the input, 500 ohm and 2 ns edges on the clocks), every block is loaded
by its next stage, and a bench gives no value when the circuit has not done what it measures.

| Bench | Circuit | Figures |
|---|---|---|
| `sdm_dc` | whole circuit at +0.25 FS, 384 cycles from a supply ramp at a 10 ns maximum step and its own reltol of 1e-3 (every other bench keeps 1e-4), triangular window on the last 256, bits read at the shifter's output against vdig/2, and the decimator's RTL in Icarus through d_cosim on that bit, with reset released after cycle 60 and the ratio strap at 64 | `error_pct_fs`, `mean`, `word_error_pct_fs` |
| `full_scale` | whole circuit at full scale for 40 µs from a supply ramp, then +0.25 FS, at sdm_dc's step and tolerance; the same window and checks as sdm_dc on the 256 cycles that open 40 cycles after the step, run at ss_cold | `error_pct_fs`, `mean` |
| `supply` | whole circuit at zero input, mean current over 32 cycles after start-up, from vdd, the references and vdig | `total_ua`, `vdig_ua` |
| `level_shifter` | comparator toggling every cycle with both DACs on its bit lines, driving the shifter into the decimator's 5 fF flip-flop and 10 fF of wire; each delay runs from the first of q and qb to cross vdd/2 to out at vdig/2, worst of six edges a direction, and there is no value unless out follows q and comes within 10 % of its rails | `rise_ns`, `fall_ns`, `vdig_ua` |
| `comparator` | comparator with 1 mV of each sign in turn, then 0.2, 0.3, 0.4, 0.5, 0.6, 0.7 and 0.87 V across of each sign, through 1 kohm and 1 pF a side, loaded by both DACs with their resistors, 10 fF on q and qb and the level shifter into 15 fF; the delay runs from clk at vdd/2 to the later of q and qb, worst of the five 1 mV edges, and there is no value unless q and qb each switch once and latch the right bit; each large input's bit is q - qb at clk's falling edge | `decision_ns`, `large_wrong` (large inputs decided with the wrong sign) |
| `ota1_loop`, `ota2_loop` | each OTA in its integrator network with its real load, differential and common-mode loops broken by Tian's injection; only the input source (ota1) or the T network's inner end (ota2) follows the input common mode, vicm | `pm_deg`, `ugb_mhz`, `cm_pm_deg`, `supply_ua`, `supply_ratio`, `s1cm_v`, `dc_gain_db` |
| `bias_start` | bias under supply ramps of 1 us, 10 us and 1 ms, a dip to 0.3 V, and 20 us of power-down once it has settled, timed from pd falling; the time until IB stays within 1 % of its own final value, which must lie within 10 % of the corner's design current, worst of the five cases | `settle_us`, `settle_restart_us` |
| `power_down` | whole circuit with pd high from the start and the supplies, references, clocks and phi running, 32 cycles; mean current over the last 8 from vdd, the references and vdig, with no value unless g and vbp sit within 50 mV of vdd, a and vbn within 50 mV of vss, and the bit stays at 0 | `pd_ua`, `vdd_ua`, `vrefp_ua`, `vrefn_ua`, `vdig_ua` |
| `dac_isi` | comparator, rto_dac and the first integrator, bits 1 0 0 1 1 0 repeated, each area from one clk edge to the next; the integrator starts at its balance, because the latch's state at the operating point is arbitrary | `isi_pct`, `isi0_pct`, `area_fc`, `area0_fc`, `fs_v`, `fs_gain`, `tail_ns` (the floating-node tail's time constant, timed from 60 % to 22 % of the pulse current, worst pulse) |
| `offset` | ota1 in unity-gain feedback with its 400 k load, over 16 mismatch samples | `input_offset_mv` |

In `sdm_dc` word and valid stay event nodes, which ngspice writes with `eprvcd` into
`sdm_dc_word.vcd` (22 word bits), because bridging them back to analog nodes made the run too slow (design note
on the run time with the decimator). `word_error_pct_fs` is 100·|(2w/2^18 - 1) - 0.25| for the
last full word w, and there is no value unless the words came on every 64th edge after reset and
at least one of them is full.

The decimator has two command benches, each run once rather than at every corner.

| Bench | What it runs | Figures |
|---|---|---|
| `decimator_sim` | `rtl/decimator_sim.py`: the Icarus testbench `rtl/decimator_tb.sv` at both ratios on bitstreams of the model's loop (+0.3 FS and -0.3 FS, a -6 dBFS sine at 2.9 kHz cut in two by 40 cycles of pd in mid-frame, and all ones), with the ratio changed under reset and under pd, every word compared with `model/cic.py` | `failures` (wrong, missing or extra words, and any word or valid under pd), `unknown_outputs` (X or Z bits on word and valid at every cycle after the first reset) |
| `decimator_flow` | `flow/run.py`: the stock OpenROAD flow on sky130hd with `flow/config.mk` and `flow/decimator.sdc`, then OpenROAD's timing of the routed design with its extracted parasitics at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, one corner at a time with a 5 % derate, then its power at the typical Liberty (1.8 V, 25 C) with pd high and every data input still | `setup_slack_ns`, `hold_slack_ns` (worst of both), `violations` (routing DRC, antenna, and max slew, capacitance and fanout), `pd_clock_ua` |

The flow's work area is `build/flow/`
when `flow/run.py` is run by hand, or the bench's own folder under signoff. It takes about 3
minutes on two cores.

The model has two command benches, which list their cells and simulate them through signoff's
header and cell netlist.

| Bench | What it runs | Figures |
|---|---|---|
| `model` | `model/bench.py`: the block runs of `model/blocks.py` at the corner (the networks measured at their ports, resistor noise, both OTAs in their integrators, the comparator's delay, both DACs' pulse areas), then the loop model at -6 dBFS for 65,536 cycles with seed 1, with and without noise, with the SNDR in 10 kHz and in 5 kHz from the same bitstream | `sndr_db`, `sndr_5khz_db`, `sqnr_db`, `noise_uv`, the block figures |
| `agreement` | `model/agreement.py`: the `sdm_dc` deck itself at the corner, the block runs, then the model on the same input, run length and window | `delta_pct_fs`, `transistor_mean`, `model_mean` |

The post-processing (`bench/*.py`), the shared measurement code (`measure/`) and the decimator's
scripts are product code with unit tests in `tests/`.
