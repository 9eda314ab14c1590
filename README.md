# RTO delta-sigma modulator

A microwatt audio-band analog-to-digital modulator for a body-worn monitor chip, on SKY130. It is a
second-order, 1-bit, fully differential continuous-time delta-sigma modulator with two active-RC
integrators and a return-to-open (RTO) feedback DAC. It runs at 1.28 MHz (OSR 64, 10 kHz band) from
0.9 to 1.1 V over 0 to 70 C, with a full scale of ±0.5 V differential. The target is 68 dB SNDR at
-6 dBFS.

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
```

## Results

ota1_core, the first OTA's core with both common-mode loops, is drawn in Magic and extracted
(capacitance only), and every bench that uses ota1 simulates that extraction: `ota1_loop`, `offset`,
`dac_isi`, `sdm_dc` and `supply`. The other cells (bias, ota2_core, comparator, rto_dac) are still
schematics with estimated wire loads, and so is the level shifter. signoff prints "met on the
schematic" for a bench while any of its cells is undrawn, and its report names those cells;
ota1_core is not among them. Except where the paragraph under the table says otherwise, the figures
below come from the clean run that `signoff run signoff/rto_sdm.toml --only faults` makes before it
plants the fault, on the netlists and layout of this commit (the offset over 16 mismatch samples).
`make test` runs them all again and leaves the table in `build/signoff/rto_sdm/spec/table.md`. The
corners are tt (1.0 V, 27 C), ss_cold (ss, 0.9 V, 0 C, resistors and capacitors high) and ff_hot
(ff, 1.1 V, 70 C, resistors and capacitors low). The supply row is taken at 1.0 V and 27 C in each
process corner, as the specification asks.

| Figure (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Weighted mean error at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.232 | 0.037 | 0.232 | ota1_core extracted |
| Total current, µA (`supply`) | ≤ 60 | 34.1 | 30.6 | 38.9 | ota1_core extracted |
| Level shifter delay, bit rising, ns (`level_shifter`) | ≤ 50 | 0.45 | 3.08 | 0.19 | schematic |
| Level shifter delay, bit falling, ns (`level_shifter`) | ≤ 50 | 2.86 | 6.73 | 2.84 | schematic |
| Level shifter vdig current, toggling every cycle, µA (`level_shifter`, reported) | | 0.056 | 0.097 | 0.057 | schematic |
| ota1 phase margin, deg (`ota1_loop`) | ≥ 50 | 66.1 | 72.0 | 62.8 | extracted |
| ota1 unity-gain bandwidth, MHz (`ota1_loop`) | ≥ 3 | 6.61 | 4.97 | 7.54 | extracted |
| ota1 common-mode phase margin, deg (`ota1_loop`) | ≥ 45 | 98.6 | 81.4 | 101.1 | extracted |
| ota1 DC gain, dB (`ota1_loop`, reported) | | 57.3 | 55.5 | 57.3 | extracted |
| ota2 phase margin, deg (`ota2_loop`) | ≥ 45 | 71.0 | 77.2 | 66.4 | schematic |
| ota2 common-mode phase margin, deg (`ota2_loop`) | ≥ 45 | 101.7 | 90.0 | 102.8 | schematic |
| Bias start-up, µs (`bias_start`) | ≤ 50 | 9.99 | 14.86 | 8.14 | schematic |
| Bias start-up at ss_cold, stretch, µs (`bias_start`) | ≤ 20 | | 14.86 | | schematic |
| DAC ISI, a 1 after a 0 against a 1 after a 1, % (`dac_isi`) | ≤ 0.2 | 0.009 | 0.0004 | 0.010 | ota1_core extracted |
| DAC ISI of the 0 pair, % (`dac_isi`, reported) | | 0.023 | 0.011 | 0.031 | ota1_core extracted |
| Full scale from the measured pulse area, V (`dac_isi`) | 0.5 | 0.4990 | 0.4953 | 0.4986 | ota1_core extracted |
| Input offset, sigma of 16 samples, mV (`offset`, reported) | | 0.72 | | | extracted |
| Modulator offset / DC error at +0.25 FS, sigma of 16 samples (`make mismatch`, reported) | | 1.52 mV / 0.30 % FS | | | ota1_core extracted |
| SNDR at -6 dBFS, dB (model) | ≥ 68 | open | open | open | model not built |
| Model against transistors, % FS (agreement) | ≤ 0.5 | open | open | open | model not built |

The modulator now ends in the level shifter, so its bit leaves on vdig. The `sdm_dc` and `supply`
rows were taken again with the shifter in place, and the shifter rows were added, each with `signoff
sim -j 1 --out build/DIR signoff/rto_sdm.toml BENCH --corner CORNER`. `sdm_dc` at all three corners
and `supply` at tt ran on commit 3f20455, the shifter rows on commit 101deb3, and `supply` at
ss_cold and ff_hot on commit f20e80b, all with the same circuits. Before the shifter, `sdm_dc` gave
0.232, 0.031 and 0.220 % FS and `supply` 34.1, 30.5 and 38.9 µA. The shifter draws 0.042, 0.059 and
0.035 µA from vdig in the supply runs (`vdig_ua`). Its own hard case, slow nfets against fast pfets
at vdig 1.95 V, is in the design note on crossing corners (2.55 ns rising, 7.46 ns falling).

`signoff run signoff/ota1.toml` judges the drawn cell alone: DRC in KLayout's deck and in Magic's
full rules, LVS with netgen, and ota1's phase margin in its integrator at the three corners and at
the passive crossing (ss devices, 0.9 V, 0 C, resistors and capacitors low), where the project adds
its own common-mode row. It ends in SIGNOFF PASS. The cell measures 34,787 µm² and its extraction
carries 1,325 fF of wiring capacitance (`ota1_core.area_um2`, `ota1_core.wiring_fF` in that run's
report).

![ota1_core](doc/plots/ota1_core_layout.png)

With ota1_core extracted, the whole-circuit run takes 10 to 11 minutes a corner on one ngspice
thread, while seven simulations share eight cores, against 3 minutes on the schematic. That is
over the 7 minutes the plan allows and stands on the pending list (design note on CPU time). Rd1
stays at 280 k, because the pulse area at tt gives a full scale of 0.4990 V, within 0.2 % of 0.5 V.
Further block figures (OTA supply current, stage-1 common mode, pulse areas, bias current) are
printed by the same benches and kept in the design notes.

Figures marked open are not met yet, and every open item stands in `signoff/pending` with its
reason. Noise figures, once the model exists, are estimates from `.noise`, because ngspice has no
periodic noise analysis.

## Use

| Command | What it does |
|---|---|
| `make sdm` | the whole circuit with the decimator's RTL from a supply ramp at tt, 384 cycles at +0.25 FS, printing the weighted bitstream mean, the last full decimated word and their errors (`make sdm CORNER=ss_cold` for another corner) |
| `make rtl` | compiles the decimator with Icarus into `build/rtl/decimator.vvp`, which `sdm_dc` loads through d_cosim (`make sdm` and `make test` build it first) |
| `make layout` | draws ota1_core in Magic into `build/layout/ota1_core.gds` |
| `make test` | the unit tests of the measurement code, the layout, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make plots` | the picture of the drawn ota1_core in `doc/plots/` |
| `make crossings` | each block's shortest bench at the passive crossings, and the level shifter with slow nfets against fast pfets, outside CI |
| `make power-up` | the whole circuit with the references up 10 µs before vdd, at tt and ss_cold, outside CI |
| `make overload` | the whole circuit at ss_cold with +1.2 FS for 40 cycles, then +0.25 FS, outside CI |
| `make mismatch` | `sdm_dc` at tt over 16 mismatch samples, at +0.25 FS and at zero input, outside CI |

The runs outside CI are recorded in the design notes, misses too. The project needs these tools on
the path: ngspice (45) with its Icarus co-simulation library, Magic, netgen and KLayout, Icarus
Verilog, Yosys and OpenROAD, Python 3 with its standard library and numpy, GNU make, and `signoff`,
the project's sign-off command. The decimator's flow uses the stock OpenROAD-flow-scripts in
`$FLOW_HOME` (`/opt/orfs/flow` unless set) and writes nothing there. `signoff` is not part of this
repository. It runs the benches at the corners of the locked limits, checks the drawn cell's DRC and
LVS, and judges every figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, so the IP is not signed off. The kit is sky130A
under `$PDK_ROOT`. `make plots` needs a Python with the klayout module (`$PYTHON_EXE`).

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | `netlist/bias.spice` | self-starting bias with its start-up circuit, vcm divider from the references |
| ota1_core, ota2_core | `netlist/ota1_core.spice`, `netlist/ota2_core.spice` | two-stage Miller OTAs, lvt nfet input pair with forward body bias in deep n-well, lvt pfet loads under local common-mode control, mirrored lvt pfet second stage, output CMFB to vcm; both common-mode loops open at the ports. ota1_core is drawn (`layout/ota1_core.tcl`) |
| ota1, ota2 | `netlist/ota1.spice`, `netlist/ota2.spice` | each core with its common-mode loops closed (level above) |
| comparator | `netlist/comparator.spice` | clocked latch with an lvt input pair and an SR latch that holds the bit for a period |
| rto_dac | `netlist/rto_dac.spice` | two pfet switches to vrefp, two nfet switches to vrefn, and their gating drivers |
| level_shifter | `netlist/level_shifter.spice` | lvt nfet pull-downs driven by q and qb against a cross-coupled pfet pair on vdig, and an inverter on vdig that drives the bit (out high for a 1) |
| integrator1 | `netlist/integrator1.spice` | ota1, Rin = 400k, Rd1, C1 = 7.8 pF and the resonator T network (level above) |
| integrator2 | `netlist/integrator2.spice` | ota2, R2 = 400k, Rd2 = 775k, C2 = 5 pF (level above) |
| sdm | `netlist/sdm.spice` | the whole modulator with its level shifter (level above) |
| decimator | `rtl/decimator.sv` | sinc3 CIC decimator of ratio 64 on vdig, 19-bit words with a valid strobe (SystemVerilog, placed and routed by `flow/run.py`) |

The clock phases, the references and the decimator's supply vdig (1.6 to 1.95 V) come from
outside. The comparator decides on the rising edge of clk, the DAC drives its resistors while phi is
high (0.1 Ts to 0.6 Ts), and the bit changes only while phi is low. The references must never rise
before vdd, because a DAC pfet switch would then forward-bias its n-well and power vdd through it.

The decimator sits on the digital supply vdig and runs from clk_dig, a 1.28 MHz clock in phase
with clk. It registers the bit on the falling edge of clk_dig, half a period after the comparator
decides, because a capture on the rising edge would race the next decision by about 2 ns at
ff_hot. Three integrators add the bits (0 or 1) on every rising edge, and on every 64th edge
three combs turn the last integrator into a word from 0 to 2^18. A word w stands for 2w/2^18 - 1
on the modulator's scale, so all ones give 262144, a zero input 131072 and +0.25 FS 163840. Every
register is 19 bits wide and wraps, which is exact because no word goes above 2^18.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_dig | in | 1 | 1.28 MHz clock on vdig |
| reset | in | 1 | synchronous reset, active high |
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
| `sdm_dc` | whole circuit at +0.25 FS, 384 cycles from a supply ramp, triangular window on the last 256, bits read at the shifter's output against vdig/2, and the decimator's RTL in Icarus through d_cosim on that bit, with reset released after cycle 60 | `error_pct_fs`, `mean`, `word_error_pct_fs` |
| `supply` | whole circuit at zero input, mean current over 32 cycles after start-up, from vdd, the references and vdig | `total_ua`, `vdig_ua` |
| `level_shifter` | comparator toggling every cycle with both DACs on its bit lines, driving the shifter into the decimator's 5 fF flip-flop and 10 fF of wire; each delay runs from the first of q and qb to cross vdd/2 to out at vdig/2, worst of six edges a direction, and there is no value unless out follows q and comes within 10 % of its rails | `rise_ns`, `fall_ns`, `vdig_ua` |
| `ota1_loop`, `ota2_loop` | each OTA in its integrator network with its real load, differential and common-mode loops broken by Tian's injection | `pm_deg`, `ugb_mhz`, `cm_pm_deg`, `supply_ua`, `supply_ratio`, `s1cm_v`, `dc_gain_db` |
| `bias_start` | bias under supply ramps of 1 us, 10 us and 1 ms and a dip to 0.3 V; the time until IB stays within 1 % of its own final value, which must lie within 10 % of the corner's design current | `settle_us` |
| `dac_isi` | comparator, rto_dac and the first integrator, bits 1 0 0 1 1 0 repeated, each area from one clk edge to the next | `isi_pct`, `isi0_pct`, `area_fc`, `area0_fc`, `fs_v`, `fs_gain` |
| `offset` | ota1 in unity-gain feedback with its 400 k load, over 16 mismatch samples | `input_offset_mv` |

In `sdm_dc` the comparator's q, read at vdd/2, stands in for the shifted bit until the level
shifter is in the circuit. Word and valid stay event nodes, which ngspice writes with `eprvcd`
into `sdm_dc_word.vcd`, because bridging them back to analog nodes made the run too slow (design
note on the run time with the decimator). `word_error_pct_fs` is 100·|(2w/2^18 - 1) - 0.25| for
the last full word w, and there is no value unless the words came on every 64th edge after reset
and at least one of them is full. `signoff sim --out build/dec signoff/rto_sdm.toml sdm_dc
--corner tt` gave 0.2151 % FS (word 163558) on 2026-12-22 in 12 minutes. The other corners have
not been run with the decimator yet.

The decimator has two command benches, each run once rather than at every corner.

| Bench | What it runs | Figures |
|---|---|---|
| `decimator_sim` | `rtl/decimator_sim.py`: the Icarus testbench `rtl/decimator_tb.sv` on bitstreams of the model's loop (+0.3 FS, then a -6 dBFS sine at 2.9 kHz cut in two by a reset in mid-frame) and on 160 words of all ones, every word compared with `model/cic.py` | `failures` (wrong, missing or extra words), `unknown_outputs` (X or Z bits on word and valid at every cycle after the first reset) |
| `decimator_flow` | `flow/run.py`: the stock OpenROAD flow on sky130hd with `flow/config.mk` and `flow/decimator.sdc`, then OpenROAD's timing of the routed design with its extracted parasitics at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, one corner at a time with a 5 % derate | `setup_slack_ns`, `hold_slack_ns` (worst of both), `violations` (routing DRC, antenna, and max slew, capacitance and fanout) |

The bit's input delay in the SDC runs from 1.8 ns (the comparator alone at ff_hot) to 71.1 ns
(21.1 ns at ss_cold plus the shifter's 50 ns bound), against a capture half a period after the
launching edge. The flow's work area is `build/flow/` when `flow/run.py` is run by hand, or the
bench's own folder under signoff. `signoff sim --out build/dec signoff/rto_sdm.toml decimator_flow
--corner tt` took 3.2 minutes on two cores on 2026-12-22 and gave these figures.

| Figure | Limit | Value |
|---|---|---|
| Worst setup slack, ns (`setup_slack_ns`) | ≥ 0 | 319.6 (the bit's half-period path) |
| Worst hold slack, ns (`hold_slack_ns`) | ≥ 0 | 0.259 (fast corner) |
| Violations (`violations`) | 0 | 0 |

The post-processing (`bench/*.py`) and the decimator's scripts are product code with unit tests in
`tests/`.

## Layout of the repository

`netlist/` holds the circuits, `rtl/` the decimator with its testbench and bench script, `flow/`
the decimator's OpenROAD flow, `model/` the model's CIC, `layout/` the Magic script of ota1_core
and its picture's generator, `bench/` the decks and their post-processing, `signoff/` the
configurations, the locked limits and the pending list, `tests/` the unit tests and the planted
faults, and `doc/` the design review, the design notes and the plots.
