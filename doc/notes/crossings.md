# Crossing corners

Each block's shortest bench was run once outside CI at the two crossings of the specification's
ranges, with `signoff sim ... --corner ss_cold --at vdd=1.1` (slow devices, 0 C, 1.1 V) and
`--corner ff_hot --at vdd=0.9` (fast devices, 70 C, 0.9 V). Every figure held.

| Bench | ss at 1.1 V, 0 C | ff at 0.9 V, 70 C |
|---|---|---|
| `bias_start`, settle_us | 9.943 (IB +1.47 % against design) | 7.412 (IB -1.52 %) |
| `ota1_loop`, pm_deg / ugb_mhz / cm_pm_deg, first cut on the schematic | 71.5 / 5.50 / 79.2 | 62.6 / 7.87 / 104.7 |
| `ota1_loop`, the same, drawn ota1_core extracted | 69.6 / 5.82 / 89.0 | 63.6 / 7.03 / 98.5 |
| `ota2_loop`, pm_deg / ugb_mhz / cm_pm_deg | 76.2 / 4.25 / 92.9 | 67.6 / 6.55 / 102.3 |
| `dac_isi`, isi_pct / isi0_pct, first cut | 0.0006 / 0.007 | 0.044 / 0.052 |
| `dac_isi`, the same, ota1_core extracted and pattern 1 0 0 1 1 0 | 0.0068 / 0.015 | 0.016 / 0.036 |

The `bias_start` row was run again with the start-up change described in the note on the bias
start-up delay. The extracted ota1 and dac_isi rows were run on the final design with
`signoff sim -j 1 signoff/rto_sdm.toml BENCH --corner ss_cold --at vdd=1.1` and
`--corner ff_hot --at vdd=0.9`.

## Passives against devices

The third crossing sets the resistors and capacitors against the devices. Corner ff_hot_rc_high has
fast devices at 1.1 V and 70 C with resistors and capacitors high, and ss_cold_rc_low has slow
devices at 0.9 V and 0 C with them low. Both keep the references at 0.8 and 0.1 V, and vdig is
1.6 V at the fast one and 1.95 V at the slow one. `make crossings` writes the two corners into
build/cross.toml and runs `signoff sim -j 1 build/cross.toml BENCH --corner CORNER` for every bench
in the table. On the first cut, with ota1 on its schematic, every binding row held.

| Bench | ff, RC high, 1.1 V, 70 C | ss, RC low, 0.9 V, 0 C |
|---|---|---|
| `bias_start`, settle_us | 9.9 (IB -0.20 %) | 23.3 (IB -0.22 %) |
| `ota1_loop`, pm_deg / ugb_mhz / cm_pm_deg | 65.3 / 6.41 / 115.1 | 66.2 / 5.76 / 46.5 |
| `ota1_loop`, dc_gain_db | 57.6 | 54.2 |
| `ota2_loop`, pm_deg / ugb_mhz / cm_pm_deg | 69.6 / 5.25 / 110.9 | 70.6 / 4.58 / 71.0 |
| `ota2_loop`, dc_gain_db | 55.8 | 52.2 |
| `dac_isi`, isi_pct / isi0_pct | 0.022 / 0.023 | 0.064 / 0.018 |
| `dac_isi`, fs_v | 0.5025 | 0.4911 |

The slow devices with low resistors and capacitors are the hard case for ota1. Both of its
common-mode loops still cross near 1.1 MHz, as at ss_cold, but with 47.5 degrees (stage 1) and
46.5 degrees (output) against 81 and 76 degrees there. The row asks for 45, so 1.5 degrees are
left before mismatch. Because the crossing hardly moves, we think a lower pole has come down
towards it. We ran ota1_loop a few more times to find what moves it:

| Run | Corner | cm_pm_deg |
|---|---|---|
| ss, RC low, 0.9 V, 0 C | ss_cold_rc_low | 46.5 |
| the same at 1.0 V and at 1.1 V (`--at vdd=1.0`, `--at vdd=1.1`) | ss_cold_rc_low | 45.9, 46.0 |
| the same at 27 C (`--at temp=27`) | ss_cold_rc_low | 72.1 |
| ss, RC nominal, 0.9 V, 0 C | ss_cold_rc_typ | 63.2 |
| ss, RC high, 0.9 V, 0 C | ss_cold | 76.3 |
| tt, RC low, 0.9 V, 0 C | tt_cold_rc_low | 82.0 |

Corners ss_cold_rc_typ (no res or cap key) and tt_cold_rc_low were written into a scratch file of
the same form as build/cross.toml. Supply headroom is not the cause, since 1.1 V changes nothing.
The margin falls as the resistors and capacitors fall, and only with slow devices at 0 C. The bias
current grows as its core resistor falls (1.11 µA a unit against 0.82 µA at ss_cold), while ota1
draws less against it (supply_ratio 0.77 against 0.86), so some branch of ota1 is short of current
at this corner. The DC gain of 54.2 dB is also below the 55 dB that the plan asks of ota1.

That cure was made with the layout. ota1_core's body resistor went from 500k to 750k and its CMFB
pair from w=8 to w=16 (note on ota1's common-mode margin at the passive crossing). On the drawn
cell the first cut had given only 30.9 degrees at the slow crossing, so the case is kept as a row
of ota1's own configuration (ota1_cm_phase_margin_crossing, at least 45 degrees, extracted). Every
bench was then run again at both corners with `make crossings`, on the final design with ota1_core
extracted:

| Bench, final design | ff, RC high, 1.1 V, 70 C | ss, RC low, 0.9 V, 0 C |
|---|---|---|
| `bias_start`, settle_us | 10.3 (IB -0.20 %) | 12.8 (IB -0.22 %) |
| `ota1_loop`, pm_deg / ugb_mhz / cm_pm_deg | 67.6 / 5.70 / 108.8 | 66.1 / 6.15 / 58.0 |
| `ota1_loop`, dc_gain_db / supply_ratio | 57.5 / 1.02 | 54.6 / 0.90 |
| `ota2_loop`, pm_deg / ugb_mhz / cm_pm_deg | 69.6 / 5.25 / 110.9 | 70.6 / 4.58 / 71.0 |
| `ota2_loop`, dc_gain_db / supply_ratio | 55.8 / 0.99 | 52.2 / 0.77 |
| `dac_isi`, isi_pct / isi0_pct | 0.0055 / 0.016 | 0.0072 / 0.014 |
| `dac_isi`, fs_v | 0.5021 | 0.4914 |

Every binding row holds at both. ota1's DC gain of 54.6 dB at the slow crossing stays 0.4 dB
under the plan's 55 dB, which is a plan target and no row. ota2 still draws only 0.77 of its design
current there, with its tails in triode as ota1's were, but its margins hold. The bias settles
within 13 µs at both, inside the 20 µs stretch row as well. The full scale from the pulse area
falls to 0.491 V at the slow crossing (1.7 % low), a gain term that a 1-bit loop carries into its
mean at +0.25 FS as about 0.45 % FS.

## Level shifter, slow nfets against fast pfets

The level shifter is ratioed. Each lvt pull-down has only vdd on its gate and must overcome a
cross-coupled pfet on vdig, so its hard case is slow nfets against fast pfets with vdig at its
highest, which none of the three corners runs (design review, finding C6). Corner sf_cold has sf
devices at 0.9 V and 0 C, vdig at 1.95 V, and nominal resistors and capacitors. `make crossings`
adds it to build/cross.toml and runs `signoff sim -j 1 build/cross.toml level_shifter --corner sf_cold`.
We ran that command with `--out build/cross_sf` on commit 101deb3, after writing build/cross.toml
with the target's own printf line. The ss_cold column is
`signoff sim -j 1 signoff/rto_sdm.toml level_shifter --corner ss_cold` on the same commit. Both
rows held with a wide margin.

| Figure (`level_shifter`) | sf, 0.9 V, 0 C, vdig 1.95 V | ss_cold, for comparison |
|---|---|---|
| rise_ns | 2.55 | 3.08 |
| fall_ns | 7.46 | 6.73 |
| vdig_ua | 0.131 | 0.097 |

The delays are far from the 50 ns row, and out came within 10 % of its rail on each of the twelve
edges judged. The fall is the slower edge here, as at every corner, because the long pull-up on x
only starts to charge it once the other side has been pulled down. The vdig current is highest at
this corner, still inside the 0.2 µA that the budget gives the shifter.

## The drawn level shifter at its crossing

With the level shifter and rto_dac drawn, and the comparator gated by pd, the shifter's crossing
run (a scratch configuration with corner sf_cold, process sf, 0.9 V, 0 C, vdig 1.95 V, then
`signoff sim -j 1 build/cross.toml level_shifter --corner sf_cold` on commit a8260c6) gives
3.13 ns rising and 9.36 ns falling, against 8.56 ns falling at ss_cold in CI. The decimator's SDC
takes 9.36 ns as the shifter's longest delay.

`dac_isi` with the drawn DAC at the two passive crossings (`signoff sim -j 1 build/cross2.toml
dac_isi --corner CORNER`, the corners of `make crossings`, commit 73aaaf8) gives isi_pct
0.00009 % and isi0_pct 0.0095 % at ff_hot_rc_high, 0.018 % and 0.033 % at ss_cold_rc_low, with
full scales of 0.5038 and 0.4853 V. Both stay far inside the 0.2 % row.

## With every active cell drawn

Once the bias, the comparator and ota2_core were drawn, their shortest benches and the other
blocks' were run again at the crossings with all six active cells extracted, on commit 7cf0bcc
(`make crossings`, which now includes the comparator bench, and `signoff sim -j 2
signoff/rto_sdm.toml BENCH --corner ss_cold,ff_hot --at vdd=1.1` and `--corner ff_hot --at
vdd=0.9`). Every figure held.

| Bench | ss at 1.1 V, 0 C | ff at 0.9 V, 70 C | ff, RC high, 1.1 V, 70 C | ss, RC low, 0.9 V, 0 C |
|---|---|---|---|---|
| `bias_start`, settle_us | 11.31 (IB +1.53 %) | 8.13 (IB -1.59 %) | 10.55 (IB -0.29 %) | 13.16 (IB -0.16 %) |
| `ota1_loop`, pm_deg / ugb_mhz / cm_pm_deg | | | 64.7 / 5.75 / 113.3 | 64.4 / 6.27 / 67.5 |
| `ota1_loop`, cm_pm_deg at vicm 0.40 / 0.50 V | | | 112.8 / 113.5 | 59.6 / 75.6 |
| `ota2_loop`, pm_deg / ugb_mhz / cm_pm_deg | 72.9 / 3.77 / 84.6 | 64.6 / 5.80 / 99.4 | 67.2 / 4.63 / 107.9 | 67.1 / 4.09 / 62.0 |
| `dac_isi`, isi_pct / isi0_pct / fs_v | | | 0.012 / 0.016 / 0.5038 | 0.017 / 0.031 / 0.4853 |
| `comparator`, decision_ns | 9.89 | 5.69 | 2.93 | 26.45 |

The level shifter at its own crossing, sf_cold (slow nfets against fast pfets at 0 C, 0.9 V and
vdig 1.95 V), took 2.61 ns rising and 8.55 ns falling, which the decimator's SDC now takes as
the shifter's longest delay. The comparator is slowest at ss_cold, where the resistors and capacitors do not matter to it, so
the passive crossing repeats that figure. The least common-mode margin is ota1's at the passive
crossing with 0.40 V of input common mode, 59.6 degrees.
