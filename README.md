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
 inp/inn ─ Rin ─┬─[ota1]─ v1 ─ R2 ─┬─[ota2]─ v2 ─[comparator]─┬─ q/qb ─► bitstream
               C1 ║  (integrator1)  C2 ║ (integrator2)    clk ─┤
 vrefp/vrefn ─[rto_dac]─ Rd1 ─┘       [rto_dac]─ Rd2 ─┘ ◄─────────┘ phi
                 └──────── Rg (T network) from v2 ◄─────────────┘
 [bias] ─ vbn, vbp, vcm to every block
```

## Results

All figures below come from the schematics (no block is drawn yet), with estimated wire loads,
and were made by `signoff sim signoff/rto_sdm.toml BENCH --corner CORNER` on the netlists of this
commit (the offset with `--samples 16`). `make test` runs them all again and leaves the
table in `build/signoff/rto_sdm/spec/table.md`. The corners are tt (1.0 V, 27 C), ss_cold (ss, 0.9 V, 0 C, resistors and capacitors high)
and ff_hot (ff, 1.1 V, 70 C, resistors and capacitors low). The supply row is taken at 1.0 V and
27 C in each process corner, as the specification asks.

| Figure (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Weighted mean error at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.226 | 0.012 | 0.250 | schematic |
| Total current, µA (`supply`) | ≤ 60 | 32.9 | 29.0 | 37.9 | schematic |
| ota1 phase margin, deg (`ota1_loop`) | ≥ 50 | 66.0 | 73.0 | 61.4 | schematic |
| ota1 unity-gain bandwidth, MHz (`ota1_loop`) | ≥ 3 | 6.99 | 4.69 | 8.49 | schematic |
| ota1 common-mode phase margin, deg (`ota1_loop`) | ≥ 45 | 103.1 | 76.3 | 105.5 | schematic |
| ota2 phase margin, deg (`ota2_loop`) | ≥ 45 | 71.0 | 77.2 | 66.4 | schematic |
| ota2 common-mode phase margin, deg (`ota2_loop`) | ≥ 45 | 101.7 | 90.0 | 102.9 | schematic |
| Bias settling, µs (`bias_start`) | ≤ 50 | 11.3 | 29.3 | 9.7 | schematic |
| Bias settling at ss_cold, stretch, µs (`bias_start`) | ≤ 20 | | 29.3 (open) | | schematic |
| DAC ISI, a 1 after a 0 against a 1 after a 1, % (`dac_isi`) | ≤ 0.2 | 0.029 | 0.001 | 0.040 | schematic |
| DAC ISI of the 0 pair, % (`dac_isi`, reported) | | 0.027 | 0.025 | 0.041 | schematic |
| Full scale from the measured pulse area, V (`dac_isi`) | 0.5 | 0.4992 | 0.4950 | 0.4991 | schematic |
| Input offset, sigma of 16 samples, mV (`offset`, reported) | | 1.66 | | | schematic |
| SNDR at -6 dBFS, dB (model) | ≥ 68 | open | open | open | model not built |
| Model against transistors, % FS (agreement) | ≤ 0.5 | open | open | open | model not built |

The whole-circuit run takes 3 min 01 s at tt and 2 min 38 s at ss_cold and ff_hot on one ngspice
thread. Rd1 stays at 280 k, because the pulse area measured at tt already gives a full scale of
0.4992 V, within 0.2 % of 0.5 V. Further block figures (DC gain, stage-2 current, stage-1 common mode, pulse areas, bias
current) are printed by the same benches and kept in the design notes.

Figures marked open are not met yet, and every open item stands in `signoff/pending` with its
reason. Noise figures, once the model exists, are estimates from `.noise`, because ngspice has no
periodic noise analysis.

## Use

Two commands do everything:

| Command | What it does |
|---|---|
| `make sdm` | the whole circuit from a supply ramp at tt, 384 cycles at +0.25 FS, printing the weighted bitstream mean and its error (`make sdm CORNER=ss_cold` for another corner) |
| `make test` | the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then the open items |

The project needs these tools on the path: ngspice (45), Python 3 with its standard library, GNU
make, and `signoff`, the project's sign-off command. `signoff` is not part of this repository. It
runs the benches at the corners of the locked limits and judges every figure. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
so the IP is not signed off. The kit is sky130A under `$PDK_ROOT`.

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | `netlist/bias.spice` | self-starting bias with its start-up circuit, vcm divider from the references |
| ota1, ota2 | `netlist/ota1.spice`, `netlist/ota2.spice` | two-stage Miller OTAs, lvt nfet input pair, lvt pfet loads under local common-mode control, mirrored lvt pfet second stage, output CMFB to vcm |
| comparator | `netlist/comparator.spice` | clocked latch with an lvt input pair and an SR latch that holds the bit for a period |
| rto_dac | `netlist/rto_dac.spice` | two pfet switches to vrefp, two nfet switches to vrefn, and their gating drivers |
| integrator1 | `netlist/integrator1.spice` | ota1, Rin = 400k, Rd1, C1 = 7.8 pF and the resonator T network (level above) |
| integrator2 | `netlist/integrator2.spice` | ota2, R2 = 400k, Rd2 = 730k, C2 = 5 pF (level above) |
| sdm | `netlist/sdm.spice` | the whole modulator (level above) |

The clock phases and the references come from outside. The comparator decides on the rising edge
of clk, the DAC drives its resistors while phi is high (0.1 Ts to 0.6 Ts), and the bit changes only
while phi is low. The references must never rise before vdd, because a DAC pfet switch would then
forward-bias its n-well and power vdd through it.

## Benches

Each bench is a plain ngspice deck in `bench/`. Signals and clocks come through a real source
impedance (1 kohm a side on the input, 500 ohm and 2 ns edges on the clocks), every block is loaded
by its next stage, and a bench gives no value when the circuit has not done what it measures.

| Bench | Circuit | Figures |
|---|---|---|
| `sdm_dc` | whole circuit at +0.25 FS, 384 cycles from a supply ramp, triangular window on the last 256 | `error_pct_fs`, `mean` |
| `supply` | whole circuit at zero input, mean current over 32 cycles after start-up | `total_ua` |
| `ota1_loop`, `ota2_loop` | each OTA in its integrator network with its real load, differential and common-mode loops broken by Tian's injection | `pm_deg`, `ugb_mhz`, `cm_pm_deg`, `stage2_ua`, `s1cm_v`, `dc_gain_db` |
| `bias_start` | bias under supply ramps of 1 us, 10 us and 1 ms and a dip to 0.3 V | `settle_us` |
| `dac_isi` | comparator, rto_dac and the first integrator, bits 1 0 0 0 1 1 repeated, each area from one clk edge to the next | `isi_pct`, `isi0_pct`, `area_fc`, `area0_fc`, `fs_v`, `fs_gain` |
| `offset` | ota1 in unity-gain feedback with its 400 k load, over 16 mismatch samples | `input_offset_mv` |

The post-processing (`bench/*.py`) is product code with unit tests in `tests/`.

## Layout of the repository

`netlist/` holds the circuits, `bench/` the decks and their post-processing, `signoff/` the
configuration, the locked limits and the pending list, `tests/` the unit tests and the planted
faults, and `doc/` the design review and the design notes.
