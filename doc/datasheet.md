# RTO delta-sigma modulator on SKY130: datasheet

The IP turns a differential audio-band voltage into a 1-bit stream at 1.28 MHz and, through its
decimator, into 22-bit words at 20 kHz (10 kHz band) or 10 kHz (5 kHz band). It is a second-order, fully differential continuous-time
delta-sigma modulator with two active-RC integrators and a return-to-open (RTO) resistive DAC,
for a 10 kHz band (OSR 64). It runs from a 0.9 to 1.1 V supply over 0 to 70 C and draws about
34 µA at 1.0 V, and 0.09 µA with pd high. Full scale is ±0.5 V differential.

The RTO DAC drives its resistors from the references only while phi is high and leaves them
floating for the rest of the period, so no switch ever has to conduct at mid-rail and every
pulse starts from the same state whatever the previous bit was. The bit crosses to the digital
supply vdig through a level shifter, and a sinc³ decimator of ratio 64 or 128 on vdig turns it
into words.

## Pins

Modulator (`netlist/sdm.spice`, subcircuit `sdm`):

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | analog supply, 0.9 to 1.1 V |
| vdig | supply | digital supply of the level shifter and the decimator, 1.6 to 1.95 V |
| vss | supply | ground |
| inp, inn | in | differential input, common mode 0.40 to 0.50 V, ±0.5 V full scale, 400 kΩ a side to virtual ground |
| vrefp, vrefn | in | DAC references, 0.8 V and 0.1 V |
| clk | in | 1.28 MHz clock on vdd; the comparator decides on its rising edge |
| phi | in | DAC phase on vdd, high from 0.1 to 0.6 of the period |
| pd | in | power-down on vdig (vss to vdig), high to power down; it reaches transistor gates only |
| bit | out | the bitstream on vdig, high for a 1 (a positive input gives more ones) |

Decimator (`rtl/decimator.sv`, module `decimator`, on vdig):

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk_dig | in | 1 | 1.28 MHz clock on vdig, in phase with clk |
| reset | in | 1 | synchronous reset, active high |
| pd | in | 1 | power-down, a synchronous clear like reset, active high |
| ratio128 | in | 1 | decimation ratio, low for 64 and high for 128; static, changed only while reset is asserted |
| bit_in | in | 1 | the modulator's bit, registered on the falling edge of clk_dig |
| word | out | 22 | unsigned word, 0 to 2¹⁸ at ratio 64 and 0 to 2²¹ at ratio 128 |
| valid | out | 1 | high for one clk_dig cycle after each new word |

## Decimator

The decimator is a sinc³ CIC filter. It takes the bit (0 or 1) on the falling edge of clk_dig,
adds it up in three integrators on every rising edge, and on every 64th or 128th edge turns the
last integrator into a word through three combs. Every register is 22 bits wide and wraps, which
is exact because no word goes above 128³ = 2²¹. At ratio 64 the words are the same as those of
the earlier 19-bit decimator.

| ratio128 | Ratio | Band | Word rate | Word range | Input for word w | Zero input | +0.25 FS | Bits in a word | First full word |
|---|---|---|---|---|---|---|---|---|---|
| low | 64 | 10 kHz | 20 kHz | 0 to 2¹⁸ | 2w/2¹⁸ - 1 | 131072 | 163840 | 190 | word 3, on edge 256 (200 µs) |
| high | 128 | 5 kHz | 10 kHz | 0 to 2²¹ | 2w/2²¹ - 1 | 1048576 | 1310720 | 382 | word 3, on edge 512 (400 µs) |

All ones give the top of the range, 262144 at ratio 64 and 2097152 at ratio 128. We count
clock edges from the last rising edge with reset asserted (edge 0), and the bit decided on
edge 0 is the first one the integrators take. At ratio R, word n (from 0) comes out on edge
R·n + R and depends on the bits decided from edge R·n - 2R - 1 to edge R·n + R - 4, so words 0
to 2 still hold the reset state at either ratio. The model's CIC (`model/cic.py`) follows the
registers exactly at both ratios, start-up words included.

ratio128 is a strap. It must change only while reset is asserted, and the decimator loads it on
every rising edge with reset or pd asserted and ignores it otherwise, so a change outside reset
takes effect at the next reset or power-down. After a change the first word comes R edges
after the release at the new ratio. The flow times the pin as it times reset.

The bit is registered on the falling edge of clk_dig, half a period after the comparator
decides, because a capture on the rising edge would race the next decision by about 2 ns at
ff_hot. The bit is steady from at most 35 ns after the rising edge until the next one, so setup
and hold margins are both above 300 ns. The SDC gives the bit an input delay from 3.24 ns (the
comparator and the shifter at ff_hot) to 34.48 ns (the comparator's 25.93 ns at ss_cold plus the
shifter's 8.55 ns at its slow-nfet crossing, both with every cell extracted), against that
capture. While pd is high the decimator holds every register at zero, as under reset, so no
word comes and valid stays low, and it starts again as after reset when pd falls.

`decimator_sim` compares every word with the model's CIC at both ratios. It feeds the model's
bitstreams at +0.3 FS and -0.3 FS, a -6 dBFS sine at 2.9 kHz cut in two by 40 cycles of pd,
and all ones, each at both ratios. The ratio changes from 64 to 128 and back under reset and
under pd, each time so late that the decimator sees the new value on the last held edge only,
and every word must come on the edge that its ratio gives. `signoff sim signoff/rto_sdm.toml
decimator_sim` on commit 6066798 gave 0 failures and 0 unknown outputs. With the planted fault
(the third integrator one bit short) applied to a copy of that commit, the same bench gave 497
failures, each wrong word off by exactly 2²¹. Run apart, the segments at ratio 64 gave 350 of
them and those at ratio 128 gave 147.

The stock flow (`signoff sim signoff/rto_sdm.toml decimator_flow` on commit 3f535c7, 1 min 53 s)
routed the 22-bit decimator with no violation. In CI on commit 2a028fe its worst setup slack is
356.3 ns and its worst hold slack 0.107 ns over the slow and fast Liberty with the 5 % derate,
and it draws 9.86 µA from vdig in power-down with clk_dig running (typical Liberty). On commit
3f535c7 its cells took 10,829 µm² on a 24,635 µm² die. The same flow run by `flow/run.py` on the 19-bit decimator of commit
f5da5cd gave 355.7 ns, 0.203 ns, 9,488 µm² on 21,477 µm² and 8.58 µA.

At ratio 128 the band is 5 kHz. The model bench gives the SNDR at -6 dBFS (a 2.5 kHz tone) in
5 kHz from the same bitstream as the 10 kHz figure, with the same noise estimate from `.noise`:

| SNDR at -6 dBFS, dB (`model`) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| in 10 kHz | ≥ 68 | 72.67 | 71.46 | 71.28 |
| in 5 kHz | ≥ 70 (the project's own row) | 77.72 | 79.56 | 72.71 |

These come from the model bench in CI on commit 2a028fe (`doc/results.md`). The 5 kHz figure gains least at ff_hot,
1.4 dB against 5.1 dB at tt. Both figures are taken on the bitstream in the band. The words also carry the
noise that the sinc³ folds into the band from between the band edge and the word rate, where it
attenuates little, and that is not in the table.

The curve below is the model at tt with ratio 128, the SNDR in 5 kHz against the level of the
2.5 kHz tone. It peaks at 79.4 dB at -3 dBFS and falls to 62.6 dB at 0 dBFS, where the
modulator overloads. It was drawn by `model/plots.py` from the block figures of the model
bench's run at tt on commit d5a70d2.

![SNDR against level in 5 kHz](plots/sndr_level_5khz.png)

## Operating conditions

| Quantity | Min | Typical | Max | Unit |
|---|---|---|---|---|
| vdd | 0.9 | 1.0 | 1.1 | V |
| vdig | 1.6 | 1.8 | 1.95 | V |
| vrefp | | 0.8 | | V |
| vrefn | | 0.1 | | V |
| input common mode | 0.40 | 0.45 | 0.50 | V |
| temperature | 0 | | 70 | C |
| clk and clk_dig frequency | | 1.28 | | MHz |
| source resistance of the input, a side | | 1 | | kΩ |

The references and both clock phases come from outside. The benches drive the clocks through
500 Ω with 2 ns edges. clk has a 50 % duty cycle, and phi is the same waveform delayed by a
tenth of a period (78 ns), so the DAC drives its resistors from 0.1 to 0.6 of each period and
the bit, which changes within 26 ns of clk's rising edge (ss_cold), never reaches a closed switch.

The references may rise before vdd, and they may stay up while vdd is off, ramping or dipping,
because the DAC's pfet switches sit in their own n-well on vrefp. While vdd is below its range
the modulator draws up to 4 µA from vrefp (5 µA while the references ramp, ff_hot) and nothing
from vrefn. Up to 1.3 µA of that returns through vdd, so the vdd source or its load must take
it, and the rest leaves through the input resistors, about 1.2 µA a side into a source held at
0 V. Once vdd is in range the modulator restarts by itself within 10 µs. A vdd left floating
while the references are up has not been run. These figures come from `make power-up` at tt,
ss_cold and ff_hot on commit 5ad6557, with ota1_core extracted and the other cells as
schematics (design note on the power-up order). A slow start of vdd, vdig and both references together over
200 µs at +0.25 FS, with the clocks running throughout, gave a weighted mean within 0.281 % FS of
the input over the 256 cycles from 40 cycles after the ramp at ss_cold (`make slow-ramp` on commit
e77d16c, every active cell extracted). After 40 µs at full scale, the same window from 40 cycles
after the step is within 0.281 % FS of +0.25 FS at ss_cold (`full_scale`, in the results below).

## Power-down

While pd is high the bias stops its core and its outputs, so every amplifier current stops, both
DACs hold all four switches open and the comparator rests in reset with the bit at 0. The
supplies, the references, clk and phi may keep running. The modulator then draws
0.100 µA at tt from vdd, the references and vdig together (0.079 µA at ss_cold and
0.682 µA at ff_hot, where the comparator's latch tail leaks most of it, design notes on the
current in power-down and on the comparator layout), against 1 µA allowed.

The decimator takes pd as a synchronous clear. It holds its registers at zero, sends no word and
keeps valid low, and starts again as after reset when pd falls. Its flip-flops still draw about
9.2 µA from vdig while clk_dig runs (the flow's power report of the routed 22-bit decimator at
the typical Liberty, 1.8 V and 25 C, with every data input still, on commit 3f535c7; 8.58 µA
for the 19-bit decimator in CI on commit c5f216d). The system should stop clk_dig
while pd is high.

When pd falls the bias starts again through its start-up circuit, inside the 50 µs start-up row
(11.7 µs at ss_cold after 20 µs of power-down, with the drawn bias). The integrators restart from whatever
their capacitors held. In the wake-up runs (`make wake-up`, pd high for 20 µs, falling just after
clk rises or just after phi falls, on commit 5ad6557 with ota1_core extracted and the other
cells as schematics) the bias was back within 6 µs at every corner, and the weighted mean over
the 256 cycles from 50 µs after pd fell was within 0.25 % FS of the input (design note on
wake-up).

## Results

Every figure below comes from `bash .ci/run` on a clean clone of commit 2a028fe (`doc/results.md`, written
by `make results` from signoff's own tables), which runs
`signoff run` on every configuration. All six active cells (bias, ota1_core, ota2_core, the
comparator, rto_dac and the level shifter) are simulated from their Magic extractions
(capacitance only) in every bench that holds them. The integrators' resistor and capacitor
networks are still schematics. The corners are tt (1.0 V, 27 C, vdig
1.8 V), ss_cold (ss, 0.9 V, 0 C, resistors and capacitors high, vdig 1.95 V) and ff_hot (ff,
1.1 V, 70 C, resistors and capacitors low, vdig 1.6 V). The supply current is taken at 1.0 V
and 27 C in each process corner.

| Figure (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 10 kHz, dB (`model`) | ≥ 68 | 72.7 | 71.5 | 71.3 | model |
| SNDR at -6 dBFS, stretch, dB (`model`) | ≥ 74 | missed | missed | missed | model |
| SQNR without noise, dB (`model`) | | 73.3 | 72.9 | 72.4 | model |
| Input-referred noise in 10 kHz, µV rms (`model`, estimate from `.noise`) | | 19.4 | 19.5 | 19.7 | model |
| Model against transistors, weighted mean, % FS, printed to 0.0001 (`agreement`) | ≤ 0.5 | 0.0244 | 0.0122 | 0.0000 | model and extracted cells |
| Weighted bitstream mean error at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.244 | 0.281 | 0.299 | extracted cells |
| Error of the last full decimated word at +0.25 FS, % FS (`sdm_dc`) | ≤ 1 | 0.263 | 0.277 | 0.306 | extracted cells, decimator RTL |
| Weighted mean error at +0.25 FS, 40 cycles after 40 µs at full scale, % FS (`full_scale`) | ≤ 1 | | 0.281 | | extracted cells |
| Total current at 1.0 V and 27 C, µA (`supply`) | ≤ 60 | 34.4 | 30.8 | 39.3 | extracted cells |
| of which from vdig, µA (`supply`) | | 0.050 | 0.048 | 0.041 | extracted cells |
| Current in power-down, µA (`power_down`) | ≤ 1 | 0.100 | 0.079 | 0.682 | extracted cells |
| ota1 phase margin, deg (`ota1_loop`) | ≥ 50 | 63.5 | 69.4 | 60.5 | extracted cells |
| ota1 unity-gain bandwidth, MHz (`ota1_loop`) | ≥ 3 | 6.71 | 5.04 | 7.68 | extracted cells |
| ota1 common-mode phase margin, deg (`ota1_loop`) | ≥ 45 | 106.6 | 90.8 | 105.2 | extracted cells |
| ota1 DC gain, dB (`ota1_loop`) | | 57.3 | 55.4 | 57.3 | extracted cells |
| ota1 unity-gain bandwidth, input common mode 0.40 / 0.50 V, MHz (`ota1_loop`) | ≥ 3 | | 4.28 / 5.62 | | extracted cells |
| ota1 phase margin, input common mode 0.40 / 0.50 V, deg (`ota1_loop`) | ≥ 50 | | 71.3 / 67.4 | | extracted cells |
| ota1 common-mode phase margin, input common mode 0.40 / 0.50 V, deg (`ota1_loop`) | ≥ 45 | | 83.4 / 96.9 | | extracted cells |
| ota2 phase margin, deg (`ota2_loop`) | ≥ 45 | 67.7 | 73.3 | 63.4 | extracted cells |
| ota2 common-mode phase margin, deg (`ota2_loop`) | ≥ 45 | 97.7 | 81.8 | 100.0 | extracted cells |
| ota2 unity-gain bandwidth, MHz (`ota2_loop`) | | 4.94 | 3.23 | 6.18 | extracted cells |
| ota2 phase margins, input common mode 0.40 / 0.50 V, deg (`ota2_loop`) | ≥ 45 | | 73.3 / 73.3, common mode 81.0 / 82.6 | | extracted cells |
| Bias start-up, worst case, µs (`bias_start`) | ≤ 50 (≤ 20 stretch at ss_cold) | 10.05 | 15.13 | 8.57 | extracted |
| of which the restart after 20 µs of power-down, µs (`bias_start`) | | 9.47 | 11.74 | 8.57 | extracted |
| DAC ISI, a 1 after a 0 against a 1 after a 1, % (`dac_isi`) | ≤ 0.2 | 0.009 | 0.005 | 0.010 | extracted cells |
| DAC ISI of the 0 pair, % (`dac_isi`) | | 0.022 | 0.022 | 0.049 | extracted cells |
| Full scale from the pulse area, V (`dac_isi`) | | 0.5000 | 0.4891 | 0.5004 | extracted cells |
| Comparator decision, 1 mV input, later of q and qb, ns (`comparator`) | ≤ 30 | 6.42 | 25.93 | 3.03 | extracted cells |
| Comparator decisions of the wrong sign at 0.2 to 0.87 V across, of 14 (`comparator`) | 0 | 0 | 0 | 0 | extracted cells |
| Level shifter delay, bit rising, ns (`level_shifter`) | ≤ 50 | 0.47 | 3.39 | 0.21 | extracted cells |
| Level shifter delay, bit falling, ns (`level_shifter`) | ≤ 50 | 3.77 | 8.22 | 3.80 | extracted cells |
| Input offset of ota1, sigma of 16 samples, mV (`offset`) | reported | 1.28 | | | extracted cells |
| Decimator failures against the model's CIC (`decimator_sim`) | 0 | 0 | | | RTL in Icarus |
| Decimator unknown outputs after reset and power-down (`decimator_sim`) | 0 | 0 | | | RTL in Icarus |
| Decimator setup slack, slow and fast Liberty, 5 % derate, ns (`decimator_flow`) | ≥ 0 | 356.3 | | | routed, sky130hd |
| Decimator hold slack, ns (`decimator_flow`) | ≥ 0 | 0.107 | | | routed, sky130hd |
| Decimator routing and DRC violations (`decimator_flow`) | 0 | 0 | | | routed, sky130hd |
| Decimator current from vdig in power-down with clk_dig running, µA (`decimator_flow`, typical Liberty) | | 9.86 | | | routed, sky130hd |

The stretch row of 74 dB is what this loop reaches at -6 dBFS with ideal parts (74.0 dB at
nominal RC, from `simulate(ideal_parameters())` without noise, one 2.48 kHz tone), so real
parts with noise miss it.

### Gain error

The full scale differs from its nominal 0.5 V by a gain error that is not trimmed. We give it two
ways. From the pulse area, the full scale is the charge of one pulse times Rin over a period
(`dac_isi`'s `fs_v`), which leaves out the loop. From the loop, it is the input that the
weighted bitstream mean would read as full scale, 0.125 V divided by `sdm_dc`'s mean at
+0.25 FS, which includes the bench's 1 kΩ source, the summing nodes' excursion and the T
network. Both come from CI on commit 2a028fe.

| Corner | Full scale from the pulse area, V | Error, % | Full scale from the loop's mean, V | Error, % |
|---|---|---|---|---|
| tt | 0.5000 | -0.01 | 0.5049 | +0.99 |
| ss_cold | 0.4891 | -2.17 | 0.4944 | -1.11 |
| ff_hot | 0.5004 | +0.08 | 0.5061 | +1.21 |

At ss_cold the slow drivers and the phase gating shorten the pulse by about 2 %. The loop's
full scale sits 1.0 to 1.1 % above the pulse area's at every corner, for the reasons that the
design note on the model's agreement gives. The first DAC's floating-node tail, which belongs to
the pulse area, decays with 6.06, 6.38 and 4.21 ns at tt, ss_cold and ff_hot (`dac_isi`'s
`tail_ns` on the same waveforms), so its spread moves the gain by about 0.56 % of the total.

The modulator's offset is not trimmed. An earlier netlist, on which ota1_core was the only drawn
cell, gave a modulator offset of 1.52 mV sigma and a DC error at +0.25 FS of 0.30 % FS sigma over
16 fixed-seed samples of `sdm_dc` at tt (`make mismatch`). Neither figure holds for the present
netlist, whose offset over mismatch is larger and has not been measured here.

ota1's own input offset is 1.21 mV sigma over 64 fixed-seed samples at tt, with samples from
-2.54 to +2.16 mV (`make offset-64` on commit f5da5cd, run folder build/offset-64). The kit's
matching constants predict 1.31 mV, most of it from the lvt pfet loads. The 16-sample row in the
table scatters by about 18 % from one commit to the next, because every device added to the
netlist moves the draws (design note on mismatch).

Each drawn cell passes its own configuration in the same run: KLayout's DRC and Magic's full DRC
are clean, netgen's LVS matches, and its rows hold at the three corners (ota1's and ota2's phase
margins, ota1's also at the passive crossing, the bias start-up, the comparator's decision time,
`dac_isi` for rto_dac, and the shifter's delays). ota1_core measures 34,522 µm², ota2_core
23,542 µm², the bias 29,081 µm², the comparator 937 µm², rto_dac 483 µm² and the level shifter
142 µm².

## Transistor-level spectrum

The whole modulator, with all six active cells extracted, was run with a -6 dBFS sine at
2.8125 kHz (9 cycles in 4096) for 4096 cycles after 256 cycles of settling, at tt and ff_hot.
Devices are silent in a transient run, so its SNDR is quantization noise plus distortion. One
record scatters by more than 1 dB, so it is held against the model's 5 to 95 % range over 64
noiseless records of the same input, length and analysis (`make spectrum`, design note on the
transistor-level spectrum). The transistor runs and the model bench ran on commit f5da5cd, and
the check drew the picture on commit 3a66d06.

| Figure | tt, transistors | tt, model 5 / 50 / 95 % | ff_hot, transistors | ff_hot, model 5 / 50 / 95 % |
|---|---|---|---|---|
| SNDR in 10 kHz, dB | 71.57 | 71.92 / 74.53 / 77.43 | 73.00 | 72.18 / 74.68 / 76.94 |
| HD2, dBc | -95.42 | -105.91 / -101.37 / -97.67 | -87.38 | -93.77 / -87.00 / -81.69 |
| HD3, dBc | -75.80 | -88.43 / -81.33 / -76.08 | -77.53 | -91.81 / -85.65 / -80.73 |
| SNDR, second record, dB | 73.10 | | 75.23 | |
| HD2, second record, dBc | -92.05 | | -87.95 | |
| HD3, second record, dBc | -83.18 | | -89.09 | |

The transistor SNDR of `make spectrum`'s records lies inside the model's range at ff_hot and
0.35 dB below its 5 % point at tt, so the check fails at tt. Both records carry about 5 dB more noise
than the model between 8.1 and 9.4 kHz, where HD3's bins also lie. A second record at each
corner, from another start state (a 2 µs supply ramp, a scratch run on the same netlists), lies
inside the model's range for SNDR and HD3 at both corners, so we read the miss as the scatter of
single records. HD2 at tt lies above the model's range in both records, at -92 to -95 dBc, and
its cause is open. Every transistor record is above the specification's 68 dB. The picture
shows `make spectrum`'s records against the model record nearest the model's median.

![transistor and model spectra](plots/spectrum.png)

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

The drawn cells at one scale: ota1_core, the level shifter, rto_dac, the bias, the comparator
and ota2_core.

![drawn cells](plots/drawn_cells.png)

`make plots` makes every picture here: it draws the cells, runs the model bench at every corner
and `ota1_loop` and `dac_isi` at tt, then `model/plots.py`. The pictures in this folder were made
by `make plots` on commit 0742b69, apart from the drawn cells (its `layout/plot_layout.py` step on the drawing of
commit e77d16c) and the SNDR curve in 5 kHz in the decimator's section,
whose run its own text names.
