# Transistor-level spectrum

The model carries the specification's SNDR row, so we check it on that figure against the whole
modulator as transistors. The `spectrum` deck (`bench/spectrum.sp`) runs the modulator with all
six active cells from their extractions and the integrator networks as schematics. It drives a
-6 dBFS sine (0.2506 V differential peak) at 9 cycles in 4096 periods (2.8125 kHz) through
1 kohm a side, so that HD2 and HD3 (5.6 and 8.4 kHz) fall in the band. The run starts from a
1 µs supply ramp and runs 256 cycles to settle, then 4096 cycles of record, with the same step
and tolerance as `sdm_dc` (10 ns maximum step, reltol 1e-3). Its post (`bench/spectrum_post.py`)
reads each bit at the shifter's output 0.4 period after each rising clk edge, against vdig/2,
and writes the record to bits.npy. SNDR is taken in 10 kHz (32 bins) with a Hann window, the tone
taking its bin and three either side, and HD2 and HD3 each take their bin and one either side
against the tone. Devices are silent in a transient run, so the figure is quantization noise
plus distortion.

One record of 4096 cycles scatters by more than 1 dB in SNDR, because the NTF's zeros at
5.8 kHz push the in-band noise into the few bins near the band edge. So we do not compare it
with one model figure but with the model's spread. `python3 -m model.spectrum_check` takes the
`model` bench's block figures at the same corner, feeds the model the same input in units of
full scale (10^(-6/20) at bin 9 of 4096, one sample a period), and runs it with its noise off
for 256 cycles and then 64 records of 4096 cycles in a row. The input repeats every record, so
the records differ only by the loop's state at their start. Each record goes through the same
analysis. The check gives the 5, 50 and 95 % points of SNDR, HD2 and HD3 over the 64 records
(numpy's linear interpolation), and the transistor SNDR passes if it lies between the 5 and
95 % points. HD2 and HD3 are compared apart and do not decide. The check takes the transistor
figures again from bits.npy and stops if they differ from what the post printed.

`make spectrum` runs the whole sequence:

| Step | Command |
|---|---|
| transistors, tt and ff_hot side by side | `signoff sim -j 2 --out build/spectrum build/spectrum.toml spectrum --corner tt,ff_hot` |
| model bench, both corners | `signoff sim -j 1 --out build/spectrum-model signoff/rto_sdm.toml model --corner tt,ff_hot` |
| check and plot | `python3 -m model.spectrum_check build/spectrum-model/spec/model build/spectrum/spec/spectrum --corner tt,ff_hot --plot doc/plots/spectrum.png` |

build/spectrum.toml includes signoff/rto_sdm.toml and adds the `spectrum` bench with its post
and 600 minutes. The figures below come from these three steps, run one by one rather than
through the target. The transistor runs and the model bench ran on commit f5da5cd (run folders
build/spectrum and build/spectrum-model), and the check and the plot on commit 3a66d06.

## Results

| Figure | Corner | Model, 5 % | 50 % | 95 % | Transistors | Against the range |
|---|---|---|---|---|---|---|
| SNDR, dB | tt | 71.92 | 74.53 | 77.43 | 71.57 | below (3 of 64 model records lower) |
| HD2, dBc | tt | -105.91 | -101.37 | -97.67 | -95.42 | above (every model record lower) |
| HD3, dBc | tt | -88.43 | -81.33 | -76.08 | -75.80 | above (62 of 64 lower) |
| SNDR, dB | ff_hot | 72.18 | 74.68 | 76.94 | 73.00 | inside (11 of 64 lower) |
| HD2, dBc | ff_hot | -93.77 | -87.00 | -81.69 | -87.38 | inside (27 of 64 lower) |
| HD3, dBc | ff_hot | -91.81 | -85.65 | -80.73 | -77.53 | above (every model record lower) |

The transistor SNDR lies inside the model's range at ff_hot, the model's worst corner in CI, and
0.35 dB below its 5 % point at tt. By the rule above, the check fails at tt, and `make spectrum`
exits with an error there. All 64 model records differ from one another at both corners.

The picture shows each transistor record against the model record whose SNDR lies nearest the
model's median, in dBFS per bin (a full-scale sine summed over its bins gives 0 dBFS).

![transistor and model spectra](../plots/spectrum.png)

## A second record at each corner

One record outside a 5 to 95 % range can be the record's own scatter, so we ran one more record
at each corner from another start state. The only change was a 2 µs supply ramp instead of
1 µs, in a scratch copy of the deck under build/, which changes the loop's state when the record
begins. The post and the check are the same. The runs were `signoff sim -j 1 --out
build/spectrum-ramp2u-CORNER build/spectrum2.toml spectrum --corner CORNER` at tt and ff_hot, on
commit 3a66d06, whose netlists and deck are those of f5da5cd. The check was then run on their two
folders with the same model runs.

| Figure | Corner | Model, 5 / 50 / 95 % | First record | Second record |
|---|---|---|---|---|
| SNDR, dB | tt | 71.92 / 74.53 / 77.43 | 71.57, below | 73.10, inside (16 of 64 lower) |
| HD2, dBc | tt | -105.91 / -101.37 / -97.67 | -95.42, above | -92.05, above |
| HD3, dBc | tt | -88.43 / -81.33 / -76.08 | -75.80, above | -83.18, inside |
| SNDR, dB | ff_hot | 72.18 / 74.68 / 76.94 | 73.00, inside | 75.23, inside (42 of 64 lower) |
| HD2, dBc | ff_hot | -93.77 / -87.00 / -81.69 | -87.38, inside | -87.95, inside |
| HD3, dBc | ff_hot | -91.81 / -85.65 / -80.73 | -77.53, above | -89.09, inside |

The second records lie inside the model's range at both corners, for SNDR and HD3. The
records differ from their second bit on. The integrators' swings differ between the records
too. The first records reach -0.348 to +0.331 V on v1 and -0.204 to +0.227 V on v2 (differential)
at tt, and -0.419 to +0.411 V and -0.327 to +0.348 V at ff_hot. The second records reach -0.308 to
+0.316 V and -0.193 to +0.183 V at tt, and -0.411 to +0.416 V and -0.343 to +0.333 V at ff_hot.
The model's peaks over all 64 records are 0.315 and 0.198 V at tt and 0.393 and 0.331 V at
ff_hot.

## Reading the records

Summed over groups of bins (a scratch calculation on the same records), the noise compares as
follows, in dBFS:

| Bins (kHz) | tt, first / second record | tt, model mean (5 to 95 %) | ff_hot, first / second record | ff_hot, model mean (5 to 95 %) |
|---|---|---|---|---|
| 3 to 5 (0.9 to 1.6) | -88.2 / -89.3 | -89.8 (-95.8 to -85.9) | -87.4 / -84.0 | -84.9 (-91.2 to -81.4) |
| 13 to 21 (4.1 to 6.6) | -94.3 / -91.1 | -94.5 (-98.0 to -91.0) | -85.6 / -87.2 | -86.3 (-90.3 to -83.7) |
| 22 to 25 (6.9 to 7.8) | -90.2 / -88.6 | -91.4 (-98.5 to -87.7) | -92.9 / -94.9 | -100.5 (-105.6 to -97.2) |
| 26 to 30 (8.1 to 9.4) | -79.0 / -84.4 | -83.6 (-88.7 to -80.0) | -82.1 / -91.8 | -87.5 (-92.6 to -84.9) |
| 31 to 32 (9.7 to 10.0) | -88.0 / -83.0 | -84.9 (-93.5 to -80.6) | -89.9 / -93.1 | -88.3 (-98.0 to -84.5) |

Most of the in-band noise lies in bins 26 to 30, just below the band edge. In the first records
these bins lie 4.6 to 5.4 dB above the model's mean and above its 95 % point at both corners,
and in the second records they lie within 1 dB of the mean at tt and 4 dB below it at ff_hot.
The miss at tt comes from this stretch. The excess is spread over several bins. A coherent
third harmonic would put bins 26 and 28 6 dB below bin 27, because of the Hann window, and the
first tt record shows -88, -86 and -86 dBFS there. So the HD3 figure, whose three bins lie in
this stretch, measured mostly noise in the first records, and it is not independent of SNDR.

Scratch runs of the model at tt moved its bins 26 to 30 by at most 1.8 dB for each of these
changes: the T network's arm resistors 10 or 20 % higher or 10 % lower, either OTA's bandwidth
halved, C1 or C2 10 % larger, and the DAC pulse up to 0.1 Ts later with its references refitted
to the same areas. A shift of one loop parameter would move every record alike, and the second
records show no excess, so we read the first records as the high end of the transistors' own
scatter between records rather than as a model error. Of four records, one outside a 90 % range
is no surprise (about one time in three when transistors and model scatter alike). Two records
a corner cannot show that the transistors scatter exactly as the model does. More
transistor records would settle it, and they have not been run.

HD2 at tt lies above every model record in both transistor records (-95.4 and -92.1 dBc, about
-101 and -98 dBFS). It sits at the NTF's notch, where the model has almost no noise, and it
costs the SNDR nothing, but it is a second-order term at tt that the model does not have, and
its cause is open. At ff_hot HD2 lies inside the model's range in both records.

Every transistor record gives at least 71.6 dB, above the specification's 68 dB. The model's
median at tt and ff_hot (74.5 and 74.7 dB) is noiseless, and the `model` bench's SNDR with noise
(73.1 and 71.3 dB in CI) is the figure that the specification's row judges.

## Run time

Each transistor run took one thread, beside other simulations on the machine. build/spectrum.log
gives 2002 s of wall time for the first pair side by side (33 min 22 s). The second pair took
2111 s (tt) and 1994 s (ff_hot), also side by side. Both are far below the three hours a corner
that were budgeted and the bench's 600 minutes. The ngspice counts from `rusage all` in each
run.log:

| Count | tt, first | ff_hot, first | tt, second | ff_hot, second |
|---|---|---|---|---|
| Transient analysis time, s | 1995.5 | 1852.9 | 2105.0 | 1987.5 |
| of which loading devices, s | 1404.9 | 1297.8 | 1477.6 | 1392.4 |
| Time points, accepted / rejected | 628,880 / 40,248 | 627,249 / 54,590 | 628,958 / 40,313 | 627,395 / 54,557 |
| Newton iterations | 2,626,393 | 2,436,515 | 2,627,756 | 2,437,797 |

The model bench took about a minute for both corners, and the check about 20 s a corner.
