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

The figures below come from `bash .ci/run` on a clean clone of commit 2a028fe, which runs
`signoff run` on every configuration. All six active cells (bias, ota1_core, ota2_core, the
comparator, rto_dac and the level shifter) are simulated from their Magic extractions in every
bench that holds them. The integrators' resistor and capacitor networks and the top level's wire
estimates are still schematic. The corners are tt (1.0 V, 27 C), ss_cold (0.9 V, 0 C, resistors
and capacitors high) and ff_hot (1.1 V, 70 C, resistors and capacitors low). The datasheet
(`doc/datasheet.md`) gives every row, the pins and the operating conditions, and `doc/results.md`
(written by `make results`) holds signoff's own tables of that run at every corner.

| Figure (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 10 kHz, dB (`model`) | ≥ 68 | 72.7 | 71.5 | 71.3 | model |
| Model against transistors, weighted mean, % FS (`agreement`) | ≤ 0.5 | 0.0244 | 0.0122 | 0.0000 | model and extracted cells |
| Weighted bitstream mean error at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.244 | 0.281 | 0.299 | extracted cells |
| Weighted mean error at +0.25 FS, 40 cycles after 40 µs at full scale, % FS (`full_scale`) | ≤ 1 | | 0.281 | | extracted cells |
| Total current at 1.0 V and 27 C, µA (`supply`) | ≤ 60 | 34.4 | 30.8 | 39.3 | extracted cells |
| Current in power-down, µA (`power_down`) | ≤ 1 | 0.100 | 0.079 | 0.682 | extracted cells |
| ota1 phase margin, deg (`ota1_loop`) | ≥ 50 | 63.5 | 69.4 | 60.5 | extracted cells |
| ota1 unity-gain bandwidth, MHz (`ota1_loop`) | ≥ 3 | 6.71 | 5.04 | 7.68 | extracted cells |
| DAC ISI, a 1 after a 0 against a 1 after a 1, % (`dac_isi`) | ≤ 0.2 | 0.009 | 0.005 | 0.010 | extracted cells |
| Bias start-up, worst case, µs (`bias_start`) | ≤ 50 (≤ 20 stretch at ss_cold) | 10.05 | 15.13 | 8.57 | extracted cells |

The 74 dB stretch row for SNDR is missed at every corner, because 74 dB is what this loop reaches
with ideal parts. Every configuration of a drawn cell ends SIGNOFF PASS, and the modulator's ends
SIGNOFF OPEN on the items listed in `signoff/pending`, which `make test` prints with their
reasons. The drawn cells are shown below at one scale (`layout/plot_layout.py` as `make plots` runs it, on the drawing of commit e77d16c).

![drawn cells](doc/plots/drawn_cells.png)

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
| `make slow-ramp` | the whole circuit at ss_cold at +0.25 FS with vdd, vdig and both references ramped together over 200 µs and the clocks running from the start, outside CI |
| `make spectrum` | the whole circuit with a -6 dBFS sine at 2.81 kHz for 4,352 cycles at tt and ff_hot, then its SNDR, HD2 and HD3 against the model's range over 64 records, outside CI (about 35 minutes a corner) |
| `make offset-64` | ota1's offset over 64 mismatch samples at tt, outside CI |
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

## Where things are

| Folder | Contents |
|---|---|
| `netlist/` | one block a file, hand-written SPICE: the leaf cells and the levels above them (integrator1, integrator2, sdm) |
| `layout/` | the Magic script of each drawn cell, their shared primitives and the picture's generator |
| `bench/` | the ngspice decks of the benches and their post-processing |
| `measure/` | the measurement code that the posts, the model and the decimator's scripts share: bitstream reading, edges, pulse areas, settling, the weighted mean and the spectrum |
| `model/` | the loop model, its block-run decks, the decimator's CIC, the Rd2 trim and the datasheet's plots |
| `rtl/`, `flow/` | the decimator in SystemVerilog with its Icarus testbench, and its OpenROAD flow |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, test inputs (`tests/cases/`) and the planted faults |
| `doc/` | the datasheet, the design and its benches (`doc/design.md`), the design review, the design notes and the plots |
