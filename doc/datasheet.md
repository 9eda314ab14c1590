# RTO delta-sigma modulator on SKY130: datasheet

The IP turns a differential audio-band voltage into a 1-bit stream at 1.28 MHz and, through its
decimator, into 19-bit words at 20 kHz. It is a second-order, fully differential continuous-time
delta-sigma modulator with two active-RC integrators and a return-to-open (RTO) resistive DAC,
for a 10 kHz band (OSR 64). It runs from a 0.9 to 1.1 V supply over 0 to 70 C and draws about
34 µA at 1.0 V. Full scale is ±0.5 V differential.

The RTO DAC drives its resistors from the references only while phi is high and leaves them
floating for the rest of the period, so no switch ever has to conduct at mid-rail and every
pulse starts from the same state whatever the previous bit was. The bit crosses to the digital
supply vdig through a level shifter, and a sinc³ decimator of ratio 64 on vdig turns it into
words.

## Pins

Modulator (`netlist/sdm.spice`, subcircuit `sdm`):

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | analog supply, 0.9 to 1.1 V |
| vdig | supply | digital supply of the level shifter and the decimator, 1.6 to 1.95 V |
| vss | supply | ground |
| inp, inn | in | differential input, common mode 0.45 V, ±0.5 V full scale, 400 kΩ a side to virtual ground |
| vrefp, vrefn | in | DAC references, 0.8 V and 0.1 V |
| clk | in | 1.28 MHz clock on vdd; the comparator decides on its rising edge |
| phi | in | DAC phase on vdd, high from 0.1 to 0.6 of the period |
| bit | out | the bitstream on vdig, high for a 1 (a positive input gives more ones) |

Decimator (`rtl/decimator.sv`, module `decimator`, on vdig):

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk_dig | in | 1 | 1.28 MHz clock on vdig, in phase with clk |
| reset | in | 1 | synchronous reset, active high |
| bit_in | in | 1 | the modulator's bit, registered on the falling edge of clk_dig |
| word | out | 19 | unsigned word, 0 to 2¹⁸ |
| valid | out | 1 | high for one clk_dig cycle after each new word |

A word w stands for 2w/2¹⁸ - 1 of full scale, so a zero input gives 131072, +0.25 FS gives
163840 and all ones give 262144. After reset, word n (from 0) comes out 64n + 64 rising edges
later, and words 0 to 2 still hold the reset state.

## Operating conditions

| Quantity | Min | Typical | Max | Unit |
|---|---|---|---|---|
| vdd | 0.9 | 1.0 | 1.1 | V |
| vdig | 1.6 | 1.8 | 1.95 | V |
| vrefp | | 0.8 | | V |
| vrefn | | 0.1 | | V |
| input common mode | | 0.45 | | V |
| temperature | 0 | | 70 | C |
| clk and clk_dig frequency | | 1.28 | | MHz |
| source resistance of the input, a side | | 1 | | kΩ |

The references and both clock phases come from outside. The benches drive the clocks through
500 Ω with 2 ns edges. clk has a 50 % duty cycle, and phi is the same waveform delayed by a
tenth of a period (78 ns), so the DAC drives its resistors from 0.1 to 0.6 of each period and
the bit, which changes within 22 ns of clk's rising edge (ss_cold), never reaches a closed switch.

The references must never rise before vdd. A DAC pfet switch would then forward-bias its n-well
and power vdd through it (65 µA from vrefp at tt with the references 10 µs ahead, design note
on power-up order). Ramp vdd first, or all three together.

## Results

Every figure below comes from `signoff run signoff/rto_sdm.toml` on commit 869a87e, except
where the source column says otherwise. CI (`bash .ci/run` on a clean clone of commit 3d325d8) gave the same figures. ota1_core is simulated from its Magic extraction
(capacitance only) in every bench that uses it. bias, ota2_core, comparator, rto_dac and the
level shifter are schematics with estimated wire loads. The corners are tt (1.0 V, 27 C, vdig
1.8 V), ss_cold (ss, 0.9 V, 0 C, resistors and capacitors high, vdig 1.95 V) and ff_hot (ff,
1.1 V, 70 C, resistors and capacitors low, vdig 1.6 V). The supply current is taken at 1.0 V
and 27 C in each process corner.

| Figure (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 10 kHz, dB (`model`) | ≥ 68 | 73.0 | 72.4 | 70.9 | model |
| SNDR at -6 dBFS, stretch, dB (`model`) | ≥ 74 | missed | missed | missed | model |
| SQNR without noise, dB (`model`) | | 73.8 | 72.2 | 72.8 | model |
| Input-referred noise in 10 kHz, µV rms (`model`, estimate from `.noise`) | | 19.4 | 19.5 | 19.7 | model |
| Model against transistors, weighted mean, % FS (`agreement`) | ≤ 0.5 | 0.006 | 0.006 | 0.018 | model and ota1_core extracted |
| Weighted bitstream mean error at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.226 | 0.024 | 0.220 | ota1_core extracted |
| Error of the last full decimated word at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.221 | 0.029 | 0.213 | ota1_core extracted, decimator RTL |
| Total current at 1.0 V and 27 C, µA (`supply`) | ≤ 60 | 34.1 | 30.5 | 38.9 | ota1_core extracted |
| of which from vdig, µA (`supply`) | | 0.044 | 0.059 | 0.030 | ota1_core extracted |
| ota1 phase margin, deg (`ota1_loop`) | ≥ 50 | 66.1 | 72.0 | 62.8 | extracted |
| ota1 unity-gain bandwidth, MHz (`ota1_loop`) | ≥ 3 | 6.61 | 4.97 | 7.54 | extracted |
| ota1 common-mode phase margin, deg (`ota1_loop`) | ≥ 45 | 98.6 | 81.4 | 101.1 | extracted |
| ota1 DC gain, dB (`ota1_loop`) | | 57.3 | 55.5 | 57.3 | extracted |
| ota2 phase margin, deg (`ota2_loop`) | ≥ 45 | 70.8 | 77.0 | 66.2 | schematic |
| ota2 common-mode phase margin, deg (`ota2_loop`) | ≥ 45 | 101.7 | 89.9 | 102.8 | schematic |
| Bias start-up, µs (`bias_start`) | ≤ 50 (≤ 20 stretch at ss_cold) | 9.99 | 14.86 | 8.14 | schematic |
| DAC ISI, a 1 after a 0 against a 1 after a 1, % (`dac_isi`) | ≤ 0.2 | 0.007 | 0.010 | 0.006 | ota1_core extracted |
| DAC ISI of the 0 pair, % (`dac_isi`) | | 0.021 | 0.022 | 0.026 | ota1_core extracted |
| Full scale from the pulse area, V (`dac_isi`) | | 0.4990 | 0.4953 | 0.4986 | ota1_core extracted |
| Comparator decision, 1 mV input, ns (`model` block run) | | 4.78 | 21.79 | 1.95 | schematic |
| Level shifter delay, bit rising, ns (`level_shifter`) | ≤ 50 | 0.45 | 3.08 | 0.19 | schematic |
| Level shifter delay, bit falling, ns (`level_shifter`) | ≤ 50 | 2.86 | 6.73 | 2.84 | schematic |
| Input offset of ota1, sigma of 16 samples, mV (`offset`) | reported | 0.72 | | | extracted |
| Decimator failures against the model's CIC (`decimator_sim`) | 0 | 0 | | | RTL in Icarus |
| Decimator unknown outputs after reset (`decimator_sim`) | 0 | 0 | | | RTL in Icarus |
| Decimator setup slack, slow and fast Liberty, 5 % derate, ns (`decimator_flow`) | ≥ 0 | 361.6 | | | routed, sky130hd |
| Decimator hold slack, ns (`decimator_flow`) | ≥ 0 | 0.262 | | | routed, sky130hd |
| Decimator routing and DRC violations (`decimator_flow`) | 0 | 0 | | | routed, sky130hd |

The stretch row of 74 dB is what this loop reaches at -6 dBFS with ideal parts (74.0 dB at
nominal RC, from `simulate(ideal_parameters())` without noise, one 2.48 kHz tone), so real
parts with noise miss it. The first DAC's floating-node tail decays with 6.6 ns
at ss_cold against the plan's 6 ns; its charge is the same in every pulse and belongs to the
area, so it sets the full scale and nothing else.

Over mismatch, `make mismatch` (16 fixed-seed samples of `sdm_dc` at tt, run on the drawn
ota1_core before the level shifter and the decimator joined the run and before Rd2 moved to
775k) gave a modulator offset of 1.52 mV sigma (worst 2.60 mV) and a DC error at +0.25 FS of
0.30 % FS sigma (worst 0.63 % FS). The offset is not trimmed.

`signoff run signoff/ota1.toml` judges the drawn ota1_core alone: KLayout's DRC and Magic's full
DRC are clean, netgen's LVS matches, and ota1's phase margin holds at the three corners and at
the passive crossing. The cell measures 34,787 µm².

## Plots

The model's output spectrum at -6 dBFS at its worst corner, and its SNDR against input level
there. The model's noise is an estimate from `.noise`, because ngspice has no periodic noise
analysis.

![model spectrum](plots/model_spectrum.png)

![SNDR against level](plots/model_sndr_level.png)

ota1's differential loop gain in its integrator, from the extracted cell at tt (Tian's
injection in the `ota1_loop` bench).

![ota1 loop gain](plots/ota1_loop_gain.png)

The first DAC's current into its integrator at tt, for a 1 after a 0 and a 1 after a 1 (the
`dac_isi` bench). The two lie on top of each other. The spike at phi's rising edge charges the
floating node and the tail after its falling edge empties it, and both belong to the pulse's
area. The plot shows the mean of adjacent time steps, because the summing-node current of the
run alternates from one step to the next (trapezoidal integration); the mean keeps the area.

![DAC pulses](plots/dac_pulses.png)

The drawn ota1_core (34,787 µm²).

![ota1_core](plots/ota1_core_layout.png)

`make plots` makes every picture here: it runs the model bench at every corner and `ota1_loop`
and `dac_isi` at tt, then `model/plots.py`.
