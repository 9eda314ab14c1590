# Input common-mode range, 0.40 to 0.50 V

The datasheet gives the input common mode as 0.40 to 0.50 V. The low end is where the OTA
tails lose their last millivolts at ss_cold (0.9 V, 0 C): at 0.45 V the schematic operating
point puts the input pair's tail at 74 mV and the CMFB pair's at 58 mV, both below their
saturation voltage.

## The loop benches

`ota1_loop` and `ota2_loop` had one source, at the input common mode, for the input, the DAC,
v2 and the second integrator's virtual ground. Run at ss_cold with 0.40 V, ota1 drew 0.75 of
its design current and reached 2.88 MHz against the 3 MHz row, and ota2 gave no value because
its supply ratio fell below 0.7. In the modulator only the input source moves with the input
common mode. The DAC drives from the references (midpoint 0.45 V), the T network comes from
v2 at vcm, and ota2's inputs sit at ota1's outputs, also at vcm. ota1's summing nodes then rest
between the two, at 0.431 V while the DAC drives and 0.408 V while it floats, for an input at
0.40 V. Both benches now keep those nodes at the references' midpoint and move only the input
source (ota1_loop) or the T network's inner end (ota2_loop) with the input common mode.

The rows `ota1_*_input_cm` and `ota2_*_input_cm` run both benches at ss_cold with 0.40 and
0.50 V. On commit dc14dda (`signoff sim -j 1 signoff/rto_sdm.toml BENCH --corner ss_cold --at
vicm=V`, ota1_core extracted):

| Figure | 0.40 V | 0.45 V | 0.50 V | Row |
|---|---|---|---|---|
| ota1 phase margin, deg | 73.4 | 72.0 | 70.2 | ≥ 50 |
| ota1 unity-gain bandwidth, MHz | 4.21 | 4.97 | 5.56 | ≥ 3 |
| ota1 common-mode phase margin, deg | 72.9 | 81.4 | 88.6 | ≥ 45 |
| ota1 supply against design | 0.90 | 0.97 | 1.02 | |
| ota1 DC gain, dB | 55.1 | 55.5 | 55.5 | |
| ota2 phase margin, deg | 77.0 | 77.0 | 77.0 | ≥ 45 |
| ota2 common-mode phase margin, deg | 89.6 | 90.0 | 90.3 | ≥ 45 |

The 0.45 V column is the corner's own run on the same commit. Every row holds, so no circuit change was needed. The tails are still below their saturation voltage
at the low end, which shows as ota1's current at 0.90 of its design value.

## The whole circuit at 0.40 V

`make input-cm` runs `sdm_dc` at ss_cold with the input common mode at 0.40 V, outside CI. On
commit dc14dda (ota1_core extracted, the rest schematic) it gave a weighted mean of 0.25195,
an error of 0.195 % FS against 0.024 % FS at 0.45 V, and a last full word 0.196 % FS off, both
inside the 1 % FS of the dc_mean row. The run took 10 min 14 s. Its first attempt, on commit
6906ae4, gave no value because vcm sat 28 mV high, which was the divider's switch and not the
input range.
