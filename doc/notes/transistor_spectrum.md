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

The integrators swing further on transistors than in the model. Over the record v1 reaches
-0.348 to +0.331 V and v2 -0.204 to +0.227 V differential at tt, and -0.419 to +0.411 V and
-0.327 to +0.348 V at ff_hot. The model's peaks over all 64 records are 0.315 and 0.198 V at tt
and 0.393 and 0.331 V at ff_hot.

## Run time

Both transistor corners ran side by side on one thread each, beside other simulations on the
machine. build/spectrum.log gives 2002 s of wall time for both (33 min 22 s), far below the three
hours a corner that were budgeted and the bench's 600 minutes. The ngspice counts from
`rusage all` in each run.log:

| Count | tt | ff_hot |
|---|---|---|
| Transient analysis time, s | 1995.5 | 1852.9 |
| of which loading devices, s | 1404.9 | 1297.8 |
| Time points, accepted / rejected | 628,880 / 40,248 | 627,249 / 54,590 |
| Newton iterations | 2,626,393 | 2,436,515 |

The model bench took about a minute a corner and the check about 20 s a corner.

## What the miss at tt is made of

The picture shows where the transistor record carries more noise than the model. Summed over
groups of bins (a scratch calculation on the same records), the records compare as follows,
in dBFS:

| Bins (kHz) | tt, transistors | tt, model mean (5 to 95 %) | ff_hot, transistors | ff_hot, model mean (5 to 95 %) |
|---|---|---|---|---|
| 3 to 5 (0.9 to 1.6) | -88.2 | -89.8 (-95.8 to -85.9) | -87.4 | -84.9 (-91.2 to -81.4) |
| 13 to 21 (4.1 to 6.6) | -94.3 | -94.5 (-98.0 to -91.0) | -85.6 | -86.3 (-90.3 to -83.7) |
| 22 to 25 (6.9 to 7.8) | -90.2 | -91.4 (-98.5 to -87.7) | -92.9 | -100.5 (-105.6 to -97.2) |
| 26 to 30 (8.1 to 9.4) | -79.0 | -83.6 (-88.7 to -80.0) | -82.1 | -87.5 (-92.6 to -84.9) |
| 31 to 32 (9.7 to 10.0) | -88.0 | -84.9 (-93.5 to -80.6) | -89.9 | -88.3 (-98.0 to -84.5) |

At both corners bins 26 to 30 lie 4.6 to 5.4 dB above the model's mean and above its 95 %
point, and this stretch holds most of the in-band noise. The rest of the band agrees, apart
from bins 22 to 25 at ff_hot. At ff_hot the other bins make up for it, so SNDR stays inside
the range, and at tt they do not.

The excess is spread over several bins. A coherent third harmonic would put bins 26 and 28 6 dB
below bin 27, because of the Hann window, and the tt record shows -88, -86 and -86 dBFS there.
So the HD3 figure, whose three bins lie in this stretch, measures mostly this noise rather than
distortion, and it is not independent of SNDR. Taking bins 26 to 28 out of the noise on both
sides gives 73.6 dB for the transistors at tt against a model range of 72.6 to 80.2 dB. The
transistor HD2 at tt (-95.4 dBc, about -101 dBFS) is above every model record, but it sits at
the NTF's notch, where the model has almost no noise, and it costs the SNDR nothing.

We have not found the cause. Scratch runs of the model at tt moved its bins 26 to 30 by at most
1.8 dB for each of these changes: the T network's arm resistors 10 or 20 % higher or 10 % lower, either
OTA's bandwidth halved, C1 or C2 10 % larger, and the DAC pulse up to 0.1 Ts later with its
references refitted to the same areas. A shift of one loop parameter therefore does not explain
it. The model's OTAs have one pole and no nonlinearity. A nonlinearity in the loop would mix
the tone with the noise that rises steeply just above 10 kHz and move some of it down by the
tone's frequency into the top bins of the band, which is where the excess lies. That is a
candidate, not a finding.
