# Offset and DC error over mismatch

The modulator's offset is untrimmed and is reported, not bound. We ran the whole circuit at tt
over 16 fixed-seed mismatch samples to give the datasheet its offset and the spread of its DC
error at +0.25 FS.

## Runs

The figures below were made on the final design of the issue that drew ota1_core, with its
extraction in every run (four simulations at a time, about 95 minutes). That netlist had ota1_core as its
only drawn cell. Its offset of 1.52 mV sigma and its DC error at +0.25 FS of 0.30 % FS sigma do
not hold for the present netlist, whose offset over mismatch is larger and has not been measured
here. The first cut, with ota1
on its schematic and a 500k body resistor, had given an offset sigma of 3.51 mV, a worst sample
at 8.27 mV and a DC error of +1.47 % FS in that sample.

A mean at +0.25 FS alone mixes offset and gain error, so each sample is run twice, at +0.25 FS
and at zero input. `make mismatch` runs

    signoff sim -j 2 --out build/mismatch/quarter signoff/rto_sdm.toml sdm_dc --corner tt --samples 16
    signoff sim -j 2 --out build/mismatch/zero signoff/rto_sdm.toml sdm_dc --corner tt --samples 16 --at vin=0
    python3 bench/mismatch.py build/mismatch/quarter/spec/sdm_dc build/mismatch/zero/spec/sdm_dc

Sample n uses seed n in both runs and so draws the same mismatch. The summary checks this on the
final vbn, which depends on the bias cell's draw alone. It must agree within 0.1 mV between a
sample's two runs, and it agrees within 3.18 µV (`pairing_vbn_uv`). The zero-input run misses the dc_mean rows, because
its post still compares the mean with +0.25 FS, and that is expected. With two simulations at a
time the target took about 96 minutes on the first cut. For the figures below its two `signoff sim` commands were run side by side, then its summary.

For each sample the summary takes the offset from the zero-input mean (m0) and the DC error from
the +0.25 FS mean (m), with full scale ±0.5 V differential:

| Figure | Formula |
|---|---|
| Offset, % FS | 100 · m0 |
| Offset, mV (differential, at the input) | 500 · m0 |
| DC error at +0.25 FS, % FS | 100 · (m - 0.25) |
| Gain error, % | 100 · ((m - m0) / 0.25 - 1) |

## Results

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Offset, mV | +0.31 | 1.52 | -2.20 | +2.60 |
| Offset, % FS | +0.06 | 0.30 | -0.44 | +0.52 |
| DC error at +0.25 FS, % FS | -0.16 | 0.30 | -0.63 | +0.35 |
| Gain error, % | -0.90 | 0.18 | -1.15 | -0.46 |

The run without mismatch gives a DC error of -0.23 % FS. The gain error is the loop's mean sitting
about 1 % below the pulse-area full scale, as the plan explains, and mismatch hardly moves it. The
offset is what spreads the DC error. Its sigma of 1.5 mV is close to ota1's own input offset
(sigma 0.72 mV from the offset bench on the extracted cell) times ota1's noise gain of 2.23, which
gives 1.6 mV, so ota1's pair is still the main source. Every sample stays within 0.63 % FS of
+0.25 FS, inside the 1 % FS that the dc_mean rows hold the run without mismatch to. The pairing
check reads 3.18 µV (`pairing_vbn_uv`).

Per sample, as printed by the summary:

| Sample | Offset, % FS | Offset, mV | DC error at +0.25 FS, % FS | Gain error, % |
|---|---|---|---|---|
| 1 | +0.385 | +1.93 | +0.134 | -1.004 |
| 2 | +0.098 | +0.49 | -0.165 | -1.052 |
| 3 | +0.110 | +0.55 | -0.104 | -0.856 |
| 4 | +0.293 | +1.46 | +0.073 | -0.880 |
| 5 | +0.275 | +1.38 | -0.006 | -1.124 |
| 6 | +0.519 | +2.60 | +0.354 | -0.660 |
| 7 | -0.195 | -0.97 | -0.409 | -0.856 |
| 8 | -0.134 | -0.67 | -0.372 | -0.952 |
| 9 | -0.378 | -1.89 | -0.568 | -0.760 |
| 10 | -0.220 | -1.10 | -0.476 | -1.024 |
| 11 | +0.427 | +2.14 | +0.183 | -0.976 |
| 12 | +0.262 | +1.31 | +0.000 | -1.048 |
| 13 | -0.323 | -1.61 | -0.537 | -0.856 |
| 14 | -0.439 | -2.19 | -0.629 | -0.760 |
| 15 | +0.226 | +1.13 | -0.061 | -1.148 |
| 16 | +0.098 | +0.49 | -0.018 | -0.464 |

## ota1's input offset over 64 samples

The `offset` bench's figure over 16 mismatch samples went from 0.72 mV sigma in CI on commit
869a87e to 1.19 mV in CI on 3926cd2 and 1.28 mV in CI on c5f216d, while ota1_core stayed the
same. It was the spread of 16 samples. No circuit change moved it.

### What the kit predicts

The kit draws mismatch as a threshold shift on every device (`delvto` in the sky130A
continuous models), with a standard deviation of the matching constant over sqrt(W L), W and L
in µm. Its constants (the "Matching constants" section of the kit's models_global.spice) are:

| Parameter | Value, V µm |
|---|---|
| sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt | 5.456e-3 |
| sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt | 1.089e-2 |
| sw_mm_vth0_sky130_fd_pr__nfet_01v8 | 3.356e-3 |

The difference between two matched devices has sqrt(2) times the single-device figure. The
kit's resistor and MIM constants do not matter here, because no DC current flows through
ota1's sense resistors or its Miller branch when the stage-1 drains are balanced. Only the
devices that carry the differential signal count. We referred each pair's threshold
difference to the input with a 1 mV source in series with one gate of the schematic at tt
(a scratch deck that was not committed). The gains it gave are the pair's 0.999, the loads'
0.574 (gm2/gm1 = 46.2/80.3 µS at 3.19 µA), and 0.023 and 0.028 for stage 2, which is divided
by stage 1's gain of 43.

| Devices (W/L, µm) | sigma of the difference, mV | gain to the input | at the input, mV |
|---|---|---|---|
| input pair xm1p/xm1n, nfet_01v8_lvt 120/1 | 1.414 · 5.456/sqrt(120) = 0.704 | 0.999 | 0.703 |
| loads xm2p/xm2n, pfet_01v8_lvt 32/2 | 1.414 · 10.89/sqrt(64) = 1.925 | 0.574 | 1.106 |
| stage 2 xm3p/xm3n, pfet_01v8_lvt 48/2 | 1.414 · 10.89/sqrt(96) = 1.572 | 0.023 | 0.036 |
| sinks xm4p/xm4n, nfet_01v8 9/2 | 1.414 · 3.356/sqrt(18) = 1.119 | 0.028 | 0.031 |
| total (root sum of squares) | | | 1.31 |

The loads give most of it, because the lvt pfet's constant is twice the lvt nfet's and the
loads are biased at a gm/Id of about 14 against the pair's 25. The drawn cell splits each pair
device into eight fingers of 15/1 and each load into four fingers of 8/2, with a draw of their
own each, so the total areas and the prediction stay the same.

### The runs

`make offset-64` runs the bench over 64 fixed-seed samples at tt. Sample n uses seed n
(`.option seed=n`), and signoff reports the sigma of the samples about their mean. We ran the
same bench over 64 samples on clean copies of commits 869a87e and e5d8fb5 as well (each with
its own `make layout`). e5d8fb5 has the same netlists, layout scripts and configuration as
3926cd2. Each run took under a minute.

| Commit | bias in the run | Sigma, seeds 1 to 16, mV | Sigma, 64 samples, mV | 16-sample sigmas of seeds 17-32, 33-48, 49-64, mV |
|---|---|---|---|---|
| 869a87e | schematic | 0.722 | 0.938 | 0.928, 1.004, 1.019 |
| e5d8fb5 | schematic | 1.189 | 1.102 | 0.945, 0.860, 1.210 |
| f5da5cd | drawn | 1.276 | 1.214 | 1.266, 1.214, 1.123 |

The first 16 seeds give what CI gave (0.72, 1.19 and 1.28 mV), so the draws are the same ones.
The 64-sample figure on f5da5cd (run folder build/offset-64) is the one the datasheet gives.
Its samples lie between -2.54 and +2.16 mV, with a mean of +0.10 mV.

The offset path is the same circuit on all three commits. The extracted ota1_core has the
same devices and sizes, and ota1's operating point on the schematic agrees within 0.05 %
(gm of the pair 80.24, 80.27 and 80.26 µS). What changed is the draws. The same seed gives
unrelated offsets on the three commits (correlation between -0.11 and -0.02 over the 64 seeds),
because every device that the netlist adds ahead of ota1_core takes its own draws from the
simulator's random sequence, so the bias's power-down devices and the newly drawn cells move
ota1's draws to other numbers.

To see the draws themselves, each finger's `delvto` was printed in scratch copies of the same
runs. Over the 64 samples, the offset follows the side-to-side differences of the fingers'
mean shifts with the same weights on all three commits (-0.99 for the pair, -0.51 to -0.52 for
the loads, with 99.6 % or more of the variance explained). The loads' weight is a little below
gm2/gm1, because a `delvto` shift of the lvt pfet moves its current less than the same shift at
its gate. With those weights the prediction is 1.21 mV instead of 1.31 mV. Each finger's own
shifts have the kit's spread on every commit (1.40, 1.45 and 1.44 mV for a pair finger against
1.41 mV, and 2.62, 2.75 and 2.74 mV for a load finger against 2.72 mV). On 869a87e the side-to-side
differences happened to come out small. Over its 64 samples they were 0.56 mV for the pair
(0.70 mV expected) and 1.50 mV for the loads (1.93 mV expected), and over its first 16 the
loads' difference was only 1.13 mV, which is where the 0.72 mV figure came from.

A sigma from 16 samples has about 18 % relative spread, and one from 64 about 9 %. The 64-sample
figure on f5da5cd lies within 8 % of the kit's 1.31 mV and on the 1.21 mV that the fitted
weights give. The 0.72 mV of 869a87e was a low draw, so it must not be used as ota1's offset.

The section above explained the modulator's 1.52 mV offset sigma with ota1's 0.72 mV times its
noise gain of 2.23. With 1.21 mV, ota1 alone would give about 2.7 mV, more than the 16-sample
whole-circuit run shows. That run had its own draws, so its figure should be taken again over
more samples before the noise gain is relied on. This has not been done.
