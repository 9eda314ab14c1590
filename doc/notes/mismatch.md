# Offset and DC error over mismatch

The modulator's offset is untrimmed and is reported, not bound. We ran the whole circuit at tt
over 16 fixed-seed mismatch samples to give the datasheet its offset and the spread of its DC
error at +0.25 FS.

## Runs

These runs were made on the design as of the split of the OTAs into their cores, before ota1_core
was drawn: ota1 on its schematic with a 500k body resistor and the w=8 CMFB pair, and the bias
before its start-up change. They have not been repeated on the drawn ota1_core, whose own offset
bench reads a sigma of 0.72 mV against 1.66 mV before (`offset` at tt in `signoff run`).

A mean at +0.25 FS alone mixes offset and gain error, so each sample is run twice, at +0.25 FS
and at zero input. `make mismatch` runs

    signoff sim -j 2 --out build/mismatch/quarter signoff/rto_sdm.toml sdm_dc --corner tt --samples 16
    signoff sim -j 2 --out build/mismatch/zero signoff/rto_sdm.toml sdm_dc --corner tt --samples 16 --at vin=0
    python3 bench/mismatch.py build/mismatch/quarter/spec/sdm_dc build/mismatch/zero/spec/sdm_dc

Sample n uses seed n in both runs and so draws the same mismatch. The summary checks this on the
final vbn, which depends on the bias cell's draw alone. It must agree within 0.1 mV between a
sample's two runs, and it agrees within 2.35 µV (`pairing_vbn_uv`). The zero-input run misses the dc_mean rows, because
its post still compares the mean with +0.25 FS, and that is expected. With two simulations at a
time the target takes about 96 minutes on a shared machine.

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
| Offset, mV | +0.60 | 3.51 | -3.60 | +8.27 |
| Offset, % FS | +0.12 | 0.70 | -0.72 | +1.65 |
| DC error at +0.25 FS, % FS | -0.10 | 0.70 | -0.96 | +1.47 |
| Gain error, % | -0.87 | 0.18 | -1.22 | -0.54 |

The run without mismatch gives an offset of -0.03 mV, a DC error of -0.23 % FS and a gain error of
-0.88 %. The gain error is the loop's mean sitting about 1 % below the pulse-area full scale, as
the plan explains, and mismatch hardly moves it. The offset is what spreads the DC error. Its
sigma of 3.5 mV is close to ota1's own input offset (sigma 1.66 mV from the offset bench) times
ota1's noise gain of 2.23, which gives 3.7 mV, so ota1's pair is the main source.

Per sample, as printed by the summary:

| Sample | Offset, % FS | Offset, mV | DC error at +0.25 FS, % FS | Gain error, % |
|---|---|---|---|---|
| 1 | -0.305 | -1.53 | -0.574 | -1.076 |
| 2 | -0.720 | -3.60 | -0.958 | -0.952 |
| 3 | +0.201 | +1.01 | -0.104 | -1.220 |
| 4 | +0.073 | +0.36 | -0.110 | -0.732 |
| 5 | +0.287 | +1.44 | +0.061 | -0.904 |
| 6 | +0.037 | +0.18 | -0.177 | -0.856 |
| 7 | +1.105 | +5.53 | +0.885 | -0.880 |
| 8 | -0.146 | -0.73 | -0.311 | -0.660 |
| 9 | +1.654 | +8.27 | +1.465 | -0.756 |
| 10 | -0.256 | -1.28 | -0.519 | -1.052 |
| 11 | -0.568 | -2.84 | -0.702 | -0.536 |
| 12 | -0.531 | -2.65 | -0.745 | -0.856 |
| 13 | +0.787 | +3.94 | +0.519 | -1.072 |
| 14 | -0.299 | -1.50 | -0.507 | -0.832 |
| 15 | -0.531 | -2.65 | -0.714 | -0.732 |
| 16 | +1.117 | +5.58 | +0.934 | -0.732 |

Sample 9 lies 1.47 % FS from +0.25 FS, beyond the 1 % FS that the dc_mean rows hold the run
without mismatch to, and samples 2, 7 and 16 come within 0.12 % FS of it. The datasheet should
therefore give the DC accuracy with the offset stated beside it, because an untrimmed part can
miss 1 % FS by its offset alone.
