# RTO delta-sigma modulator

A microwatt audio-band analog-to-digital modulator for a body-worn monitor chip, on SKY130. It is a
second-order, 1-bit, fully differential continuous-time delta-sigma modulator with two active-RC
integrators and a return-to-open (RTO) feedback DAC. It runs at 1.28 MHz (OSR 64, 10 kHz band) from
0.9 to 1.1 V over 0 to 70 C, with a full scale of ±0.5 V differential. The target is 68 dB SNDR at
-6 dBFS. A power-down pin, pd, stops every current of the IP while its supplies, references and
clocks keep running.

The RTO DAC is what sets the design apart. It drives its resistors from the 0.8 V and 0.1 V
references only while phi is high, and leaves their far ends floating for the rest of the period.
No switch ever has to conduct at mid-rail, which a 0.9 V supply could not do, and every pulse
starts from the same state whatever the previous bit was.

```
 inp/inn ─ Rin ─┬─[ota1]─ v1 ─ R2 ─┬─[ota2]─ v2 ─[comparator]─┬─ q/qb ─[level_shifter]─► bit on vdig
               C1 ║  (integrator1)  C2 ║ (integrator2)    clk ─┤
 vrefp/vrefn ─[rto_dac]─ Rd1 ─┘       [rto_dac]─ Rd2 ─┘ ◄─────────┘ phi
                 └──────── Rg (T network) from v2 ◄─────────────┘
 [bias] ─ vbn, vbp, vcm to every block
 pd (on vdig) ─► bias, comparator, both rto_dac, and the decimator's clear
```

The modulator's pins are vdd, vdig, vss, inp and inn (common mode 0.40 to 0.50 V), vrefp and
vrefn, clk and phi on vdd, pd on vdig (high to power down), and bit on vdig. The datasheet
(`doc/datasheet.md`) gives each of them with the operating conditions.

## Results

Every figure below comes from `bash .ci/run` on a clean clone of commit c5f216d, which runs
`signoff run` on every configuration. All six active cells (bias, ota1_core, ota2_core, the
comparator, rto_dac and the level shifter) are simulated from their Magic extractions
(capacitance only) in every bench that holds them, and the run folders' netlists say so for every
row. Only the integrators' resistor and capacitor networks and the top level's wire estimates
are still schematic. The corners are tt (1.0 V, 27 C, vdig 1.8 V), ss_cold (ss, 0.9 V, 0 C,
resistors and capacitors high, vdig 1.95 V) and ff_hot (ff, 1.1 V, 70 C, resistors and
capacitors low, vdig 1.6 V), and the supply row is taken at 1.0 V and 27 C in each process
corner. The model's noise is an estimate from `.noise`, because ngspice has no periodic noise
analysis. That CI run took 11 min 40 s on 8 cores, and `sdm_dc` 4 min 34 s to 5 min 14 s a
corner beside the other benches (design note on CPU time).

| Figure (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 10 kHz, dB (`model`) | ≥ 68 | 73.1 | 71.0 | 71.3 | model |
| SNDR at -6 dBFS, stretch, dB (`model`) | ≥ 74 | missed | missed | missed | model |
| SQNR without noise, dB (`model`) | | 73.2 | 72.7 | 72.0 | model |
| Input-referred noise in 10 kHz, µV rms (`model`, estimate from `.noise`) | | 19.4 | 19.5 | 19.7 | model |
| Model against transistors, weighted mean, % FS, printed to 0.0001 (`agreement`) | ≤ 0.5 | 0.0061 | 0.0000 | 0.0122 | model and extracted cells |
| Weighted bitstream mean error at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.275 | 0.269 | 0.305 | extracted cells |
| Error of the last full decimated word at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.271 | 0.276 | 0.301 | extracted cells, decimator RTL |
| Total current at 1.0 V and 27 C, µA (`supply`) | ≤ 60 | 34.4 | 30.8 | 39.2 | extracted cells |
| of which from vdig, µA (`supply`) | | 0.061 | 0.076 | 0.041 | extracted cells |
| Current in power-down, µA (`power_down`) | ≤ 1 | 0.100 | 0.079 | 0.682 | extracted cells |
| ota1 phase margin, deg (`ota1_loop`) | ≥ 50 | 63.5 | 69.4 | 60.5 | extracted cells |
| ota1 unity-gain bandwidth, MHz (`ota1_loop`) | ≥ 3 | 6.71 | 5.04 | 7.68 | extracted cells |
| ota1 common-mode phase margin, deg (`ota1_loop`) | ≥ 45 | 106.6 | 90.8 | 105.2 | extracted cells |
| ota1 DC gain, dB (`ota1_loop`) | | 57.3 | 55.4 | 57.3 | extracted cells |
| ota1 unity-gain bandwidth, input common mode 0.40 / 0.50 V, MHz (`ota1_loop`) | ≥ 3 | | 4.28 / 5.62 | | extracted cells |
| ota1 phase margin, input common mode 0.40 / 0.50 V, deg (`ota1_loop`) | ≥ 50 | | 71.3 / 67.4 | | extracted cells |
| ota1 common-mode phase margin, input common mode 0.40 / 0.50 V, deg (`ota1_loop`) | ≥ 45 | | 83.4 / 96.9 | | extracted cells |
| ota2 phase margin, deg (`ota2_loop`) | ≥ 45 | 67.9 | 73.6 | 63.6 | extracted cells |
| ota2 common-mode phase margin, deg (`ota2_loop`) | ≥ 45 | 97.7 | 82.0 | 100.0 | extracted cells |
| ota2 unity-gain bandwidth, MHz (`ota2_loop`) | | 4.96 | 3.24 | 6.22 | extracted cells |
| ota2 phase margins, input common mode 0.40 / 0.50 V, deg (`ota2_loop`) | ≥ 45 | | 73.6 / 73.6, common mode 81.2 / 82.8 | | extracted cells |
| Bias start-up, worst case, µs (`bias_start`) | ≤ 50 (≤ 20 stretch at ss_cold) | 10.05 | 15.13 | 8.57 | extracted |
| of which the restart after 20 µs of power-down, µs (`bias_start`) | | 9.47 | 11.74 | 8.57 | extracted |
| DAC ISI, a 1 after a 0 against a 1 after a 1, % (`dac_isi`) | ≤ 0.2 | 0.015 | 0.012 | 0.022 | extracted cells |
| DAC ISI of the 0 pair, % (`dac_isi`) | | 0.020 | 0.041 | 0.023 | extracted cells |
| Full scale from the pulse area, V (`dac_isi`) | | 0.5000 | 0.4891 | 0.5003 | extracted cells |
| Comparator decision, 1 mV input, later of q and qb, ns (`comparator`) | ≤ 30 | 6.37 | 26.45 | 2.93 | extracted cells |
| Level shifter delay, bit rising, ns (`level_shifter`) | ≤ 50 | 0.48 | 3.50 | 0.21 | extracted cells |
| Level shifter delay, bit falling, ns (`level_shifter`) | ≤ 50 | 3.78 | 8.36 | 3.81 | extracted cells |
| Input offset of ota1, sigma of 16 samples, mV (`offset`) | reported | 1.28 | | | extracted cells |
| Decimator failures against the model's CIC (`decimator_sim`) | 0 | 0 | | | RTL in Icarus |
| Decimator unknown outputs after reset and power-down (`decimator_sim`) | 0 | 0 | | | RTL in Icarus |
| Decimator setup slack, slow and fast Liberty, 5 % derate, ns (`decimator_flow`) | ≥ 0 | 355.7 | | | routed, sky130hd |
| Decimator hold slack, ns (`decimator_flow`) | ≥ 0 | 0.203 | | | routed, sky130hd |
| Decimator routing and DRC violations (`decimator_flow`) | 0 | 0 | | | routed, sky130hd |
| Decimator current from vdig in power-down with clk_dig running, µA (`decimator_flow`, typical Liberty) | | 8.58 | | | routed, sky130hd |

Against the previous landing (CI on commit 3926cd2), the comparator was resized once it was
drawn, because with every cell extracted it took 30.1 ns at ss_cold against its 30 ns row: its
set-reset latch now has 3 µm set pull-ups, 4 µm latch pfets and a tail inverter of twice the size
(design note on the comparator layout). Its drawn latch tail leaks 0.55 µA in power-down at
ff_hot, which took that figure from 0.504 to 0.682 µA. ota1_core's long resistors became single
snakes, which costs about 2.5 degrees of phase margin in the extraction (design note on the
snakes). The drawn bias settles its 10 µs ramp more slowly than the schematic, because of the
wiring on g and a, and the start-up row holds at every corner (design note on the bias layout).
The full scale at ss_cold is 0.4891 V, 2.2 % below tt, as before. ota1's offset over 16 mismatch
samples reads 1.28 mV sigma against 0.72 mV on commit 869a87e; its cause has not been looked
into.

Each drawn cell also has a configuration of its own, which judges it alone: DRC in KLayout's deck
and in Magic's full rules, LVS with netgen, and its rows on the extracted cell at the three
corners.

| Drawn cell | Script | Configuration holds | Area, µm² | Wiring capacitance of its extraction, fF |
|---|---|---|---|---|
| ota1_core | `layout/ota1_core.tcl` | ota1's phase margin in its integrator, the common-mode row at the passive crossing | 34,522 | 1,131 |
| ota2_core | `layout/ota2_core.tcl` | ota2's phase margin in its integrator, its common-mode margin, both at the ends of the input range | 23,542 | 815 |
| bias | `layout/bias.tcl` | the start-up row with the power-down restart case | 29,081 | 1,016 |
| comparator | `layout/comparator.tcl` | the decision time at 1 mV, at most 30 ns (the project's row) | 871 | 117 |
| rto_dac | `layout/rto_dac.tcl` | `dac_isi` | 483 | 65.0 |
| level_shifter | `layout/level_shifter.tcl` | the rise and fall delays, at most 50 ns (the project's rows) | 142 | 15.4 |

All six end SIGNOFF PASS in the same CI run. In each configuration the other cells of a bench are
schematics, so the modulator's configuration, with every cell extracted, is the one whose figures
the table above gives. ota1_core and ota2_core put their pairs common-centroid in one p-well in
deep n-well, with interdigitated loads and stage-2 devices between end dummies, and their sense,
output-sense and body resistors as single snakes. The bias puts M1 at the centre of a 3 by 3
array of its eight M2 units, interdigitates its pfet mirror between dummies, and draws R and the
vcm divider as snakes, the divider's halves side by side. The comparator's input pair is
common-centroid with a dummy at each end, its latch and set-reset halves are mirror images, and
the clock lines cross the input lines only at right angles. The DAC's two pfet switches sit side
by side in their own n-well on vrefp, apart from the drivers' n-well on vdd, its two nfet switches
likewise, and dacp and dacn are mirror images. The shifter's pull-downs and cross-coupled pfets
sit side by side, and x and y are routed alike. The picture shows the six cells at one scale
(`make plots` on commit 0742b69).

![drawn cells](doc/plots/drawn_cells.png)

The model (`model/`) simulates the loop's own equations with parameters from transistor block runs
at the same corner (design note on the model's agreement). On the model run of commit 64dfe1b at
tt (`python3 -m model.terms` on its block figures) it put the loop's mean 1.07 % below
the pulse-area full scale at tt, as the transistors do: 0.174 % FS from the summing-node excursion
acting on Rin and the T network, 0.068 % FS from the 1 kohm source and 0.031 % FS from the T
network's DC path. It also set Rd2 to 775k for the best worst-corner SNDR (`make rd2-trim`, design
note on Rd2).

Four planted faults are caught, each in the same CI run: the NRZ DAC (planted in the DAC's layout
script) fails `dac_isi`, the missing contact fails ota1's LVS, one plate of C1 left out on each
side fails the model's SNDR row at ff_hot, and the CIC register one bit short fails
`decimator_bench`. The fifth, ota1_core's stage-1 loads wired as diodes, is a listed miss: it
costs the model 2.1 to 3.1 dB of SNDR in CI on commit c5f216d but leaves it above 68 dB at every
corner (design note on the
diode-load fault). Open items stand in `signoff/pending` with their reasons, and `make test`
prints them.

## Use

| Command | What it does |
|---|---|
| `make sdm` | the whole circuit with the decimator's RTL from a supply ramp at tt, 384 cycles at +0.25 FS, printing the weighted bitstream mean, the last full decimated word and their errors (`make sdm CORNER=ss_cold` for another corner) |
| `make rtl` | compiles the decimator with Icarus into `build/rtl/decimator.vvp`, which `sdm_dc` loads through d_cosim (`make sdm` and `make test` build it first) |
| `make layout` | draws every drawn cell (ota1_core, level_shifter, rto_dac, bias, comparator, ota2_core) in Magic into `build/layout/CELL.gds` |
| `make test` | the unit tests of the measurement code, the layout, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make plots` | the datasheet's pictures in `doc/plots/`: the drawn cells, then the model at every corner, ota1's loop gain and the DAC pulses at tt |
| `make model` | the model bench at one corner (`CORNER=ss_cold`) |
| `make rd2-trim` | the model bench at every corner, then Rd2 swept on their block figures, outside CI |
| `make crossings` | each block's shortest bench at the passive crossings, and the level shifter with slow nfets against fast pfets, outside CI |
| `make power-up` | the whole circuit with the references up 10 µs before vdd, and with vdd dipping to 0.3 V under the references, at tt, ss_cold and ff_hot, outside CI |
| `make wake-up` | the whole circuit with pd high for 20 µs in mid-run, falling just after clk rises and just after phi falls (`CORNER=` selects the corner), outside CI |
| `make input-cm` | `sdm_dc` at ss_cold with the input common mode at 0.40 V, outside CI |
| `make overload` | the whole circuit at ss_cold with +1.2 FS for 40 cycles, then +0.25 FS, outside CI |
| `make mismatch` | `sdm_dc` at tt over 16 mismatch samples, at +0.25 FS and at zero input, outside CI |

The runs outside CI are recorded in the design notes, misses too. The project needs these tools on
the path: ngspice (45) with its Icarus co-simulation library, Magic, netgen and KLayout, Icarus
Verilog, Yosys and OpenROAD, Python 3 with numpy and matplotlib (`requirements.txt`), GNU make, and `signoff`,
the project's sign-off command. The decimator's flow uses the stock OpenROAD-flow-scripts in
`$FLOW_HOME` (`/opt/orfs/flow` unless set) and writes nothing there. `signoff` is not part of this
repository. It runs the benches at the corners of the locked limits, checks each drawn cell's DRC
and LVS, and judges every figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, so the IP is not signed off. The kit is
sky130A under `$PDK_ROOT`. `make plots` needs a Python with the klayout module (`$PYTHON_EXE`).

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | `netlist/bias.spice` | self-starting bias with its start-up circuit, vcm divider from the references; pd stops the core (g to vdd, a to vss), takes vbn to vss and vbp to vdd, holds the start-up node at vdd with its kick cut by a series device, and cuts the divider at its vrefn end. Drawn |
| ota1_core, ota2_core | `netlist/ota1_core.spice`, `netlist/ota2_core.spice` | two-stage Miller OTAs, lvt nfet input pair with forward body bias in deep n-well, lvt pfet loads under local common-mode control, mirrored lvt pfet second stage, output CMFB to vcm; both common-mode loops open at the ports. Both are drawn |
| ota1, ota2 | `netlist/ota1.spice`, `netlist/ota2.spice` | each core with its common-mode loops closed (level above) |
| comparator | `netlist/comparator.spice` | clocked latch with an lvt input pair and an SR latch that holds the bit for a period; pd holds its clock low and clears the latch to 0. Drawn |
| rto_dac | `netlist/rto_dac.spice` | two pfet switches to vrefp in an n-well on vrefp, two nfet switches to vrefn, and their gating drivers on a phase that pd holds low, so pd opens all four switches. Drawn |
| level_shifter | `netlist/level_shifter.spice` | lvt nfet pull-downs driven by q and qb against a cross-coupled pfet pair on vdig, and an inverter on vdig that drives the bit (out high for a 1). Drawn |
| integrator1 | `netlist/integrator1.spice` | ota1, Rin = 400k, Rd1 = 278.5k, C1 = 7.8 pF and the resonator T network (level above) |
| integrator2 | `netlist/integrator2.spice` | ota2, R2 = 400k, Rd2 = 775k, C2 = 5 pF (level above) |
| sdm | `netlist/sdm.spice` | the whole modulator with its level shifter (level above) |
| decimator | `rtl/decimator.sv` | sinc3 CIC decimator of ratio 64 on vdig, 19-bit words with a valid strobe, cleared by pd (SystemVerilog, placed and routed by `flow/run.py`) |

The clock phases, the references and the decimator's supply vdig (1.6 to 1.95 V) come from
outside. The comparator decides on the rising edge of clk, the DAC drives its resistors while phi is
high (0.1 Ts to 0.6 Ts), and the bit changes only while phi is low. pd comes from the digital
domain (vss to vdig) and reaches the analog cells on transistor gates only. The references may be
up before vdd and while it is off or dipping, because the DAC's pfet switches sit in their own
n-well on vrefp (design note on the power-up order).
The decimator sits on the digital supply vdig and runs from clk_dig, a 1.28 MHz clock in phase
with clk. It registers the bit on the falling edge of clk_dig, half a period after the comparator
decides, because a capture on the rising edge would race the next decision by about 2 ns at
ff_hot. Three integrators add the bits (0 or 1) on every rising edge, and on every 64th edge
three combs turn the last integrator into a word from 0 to 2^18. A word w stands for 2w/2^18 - 1
on the modulator's scale, so all ones give 262144, a zero input 131072 and +0.25 FS 163840. Every
register is 19 bits wide and wraps, which is exact because no word goes above 2^18. While pd is
high the decimator holds every register at zero, as under reset, so no word comes and valid stays
low, and it starts again as after reset when pd falls.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_dig | in | 1 | 1.28 MHz clock on vdig |
| reset | in | 1 | synchronous reset, active high |
| pd | in | 1 | power-down, a synchronous clear like reset, active high |
| bit_in | in | 1 | the modulator's bit after the level shifter, 1 for q high |
| word | out | 19 | unsigned word, 0 to 2^18 |
| valid | out | 1 | high for the one cycle after each new word |

We count clock edges from the last rising edge with reset asserted (edge 0), and the bit decided
on edge 0 is the first one the integrators take. The first word comes out on edge 64 and word n
(from 0) on edge 64n + 64. Each word depends on 190 bits, those decided from edge 64n - 129 to
edge 64n + 60, so the first three words still contain the reset state and word 3 is the first
full one. The model's own CIC (`model/cic.py`) follows the registers exactly, start-up words
included.

## Benches

Each analog bench is a plain ngspice deck in `bench/`. Signals and clocks come through a real source
impedance (1 kohm a side on the input, 500 ohm and 2 ns edges on the clocks), every block is loaded
by its next stage, and a bench gives no value when the circuit has not done what it measures.

| Bench | Circuit | Figures |
|---|---|---|
| `sdm_dc` | whole circuit at +0.25 FS, 384 cycles from a supply ramp at a 10 ns maximum step and its own reltol of 1e-3 (every other bench keeps 1e-4), triangular window on the last 256, bits read at the shifter's output against vdig/2, and the decimator's RTL in Icarus through d_cosim on that bit, with reset released after cycle 60 | `error_pct_fs`, `mean`, `word_error_pct_fs` |
| `supply` | whole circuit at zero input, mean current over 32 cycles after start-up, from vdd, the references and vdig | `total_ua`, `vdig_ua` |
| `level_shifter` | comparator toggling every cycle with both DACs on its bit lines, driving the shifter into the decimator's 5 fF flip-flop and 10 fF of wire; each delay runs from the first of q and qb to cross vdd/2 to out at vdig/2, worst of six edges a direction, and there is no value unless out follows q and comes within 10 % of its rails | `rise_ns`, `fall_ns`, `vdig_ua` |
| `comparator` | comparator with 1 mV of each sign in turn through 1 kohm, loaded by both DACs with their resistors, 10 fF on q and qb and the level shifter into 15 fF; the delay runs from clk at vdd/2 to the later of q and qb, worst of five edges, and there is no value unless q and qb each switch once and latch the right bit | `decision_ns` |
| `ota1_loop`, `ota2_loop` | each OTA in its integrator network with its real load, differential and common-mode loops broken by Tian's injection; only the input source (ota1) or the T network's inner end (ota2) follows the input common mode, vicm | `pm_deg`, `ugb_mhz`, `cm_pm_deg`, `supply_ua`, `supply_ratio`, `s1cm_v`, `dc_gain_db` |
| `bias_start` | bias under supply ramps of 1 us, 10 us and 1 ms, a dip to 0.3 V, and 20 us of power-down once it has settled, timed from pd falling; the time until IB stays within 1 % of its own final value, which must lie within 10 % of the corner's design current, worst of the five cases | `settle_us`, `settle_restart_us` |
| `power_down` | whole circuit with pd high from the start and the supplies, references, clocks and phi running, 32 cycles; mean current over the last 8 from vdd, the references and vdig, with no value unless g and vbp sit within 50 mV of vdd, a and vbn within 50 mV of vss, and the bit stays at 0 | `pd_ua`, `vdd_ua`, `vrefp_ua`, `vrefn_ua`, `vdig_ua` |
| `dac_isi` | comparator, rto_dac and the first integrator, bits 1 0 0 1 1 0 repeated, each area from one clk edge to the next; the integrator starts at its balance, because the latch's state at the operating point is arbitrary | `isi_pct`, `isi0_pct`, `area_fc`, `area0_fc`, `fs_v`, `fs_gain` |
| `offset` | ota1 in unity-gain feedback with its 400 k load, over 16 mismatch samples | `input_offset_mv` |

In `sdm_dc` word and valid stay event nodes, which ngspice writes with `eprvcd` into
`sdm_dc_word.vcd`, because bridging them back to analog nodes made the run too slow (design note
on the run time with the decimator). `word_error_pct_fs` is 100·|(2w/2^18 - 1) - 0.25| for the
last full word w, and there is no value unless the words came on every 64th edge after reset and
at least one of them is full.

The decimator has two command benches, each run once rather than at every corner.

| Bench | What it runs | Figures |
|---|---|---|
| `decimator_sim` | `rtl/decimator_sim.py`: the Icarus testbench `rtl/decimator_tb.sv` on bitstreams of the model's loop (+0.3 FS, then a -6 dBFS sine at 2.9 kHz cut in two by 40 cycles of pd in mid-frame) and on 160 words of all ones, every word compared with `model/cic.py` | `failures` (wrong, missing or extra words, and any word or valid under pd), `unknown_outputs` (X or Z bits on word and valid at every cycle after the first reset) |
| `decimator_flow` | `flow/run.py`: the stock OpenROAD flow on sky130hd with `flow/config.mk` and `flow/decimator.sdc`, then OpenROAD's timing of the routed design with its extracted parasitics at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, one corner at a time with a 5 % derate, then its power at the typical Liberty (1.8 V, 25 C) with pd high and every data input still | `setup_slack_ns`, `hold_slack_ns` (worst of both), `violations` (routing DRC, antenna, and max slew, capacitance and fanout), `pd_clock_ua` |

The bit's input delay in the SDC runs from 3.14 ns (comparator and shifter at ff_hot) to
35.0 ns (the comparator's 26.45 ns at ss_cold plus the shifter's 8.55 ns at its slow-nfet crossing,
both with every cell extracted),
against a capture half a period after the launching edge. The flow's work area is `build/flow/`
when `flow/run.py` is run by hand, or the bench's own folder under signoff. It takes about 3
minutes on two cores.

The model has two command benches, which list their cells and simulate them through signoff's
header and cell netlist.

| Bench | What it runs | Figures |
|---|---|---|
| `model` | `model/bench.py`: the block runs of `model/blocks.py` at the corner (passives, resistor noise, both OTAs in their integrators, the comparator's delay, both DACs' pulse areas), then the loop model at -6 dBFS for 65,536 cycles with seed 1, with and without noise | `sndr_db`, `sqnr_db`, `noise_uv`, the block figures |
| `agreement` | `model/agreement.py`: the `sdm_dc` deck itself at the corner, the block runs, then the model on the same input, run length and window | `delta_pct_fs`, `transistor_mean`, `model_mean` |

The post-processing (`bench/*.py`) and the decimator's scripts are product code with unit tests in
`tests/`.

## Layout of the repository

`netlist/` holds the circuits, `rtl/` the decimator with its testbench and bench script, `flow/`
the decimator's OpenROAD flow, `model/` the loop model, its block-run decks, its CIC, the Rd2 trim
and the datasheet plots, `layout/` the Magic scripts of the six drawn cells,
their shared primitives and the picture's generator, `bench/` the decks and their post-processing, `signoff/` the
configurations, the locked limits and the pending list, `tests/` the unit tests and the planted
faults, and `doc/` the datasheet, the design review, the design notes and the plots.
