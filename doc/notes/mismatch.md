# Offset and DC error over mismatch

The modulator's offset is untrimmed and is reported, not bound. We ran the whole circuit at tt
over 16 fixed-seed mismatch samples to give the datasheet its offset and the spread of its DC
error at +0.25 FS.

## Runs

The figures below were made on the final design of the issue that drew ota1_core, with its
extraction in every run (four simulations at a time, about 95 minutes). The first cut, with ota1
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
