# ota2_core layout

ota2_core is drawn by `layout/ota2_core.tcl` from the kit's device generators, with the rows,
channels and spine of ota1_core. One passive channel runs along the bottom of the cell. The
capacitors stand above its left part, and the three transistor rows are stacked over them: the
sinks and bias devices on the substrate, the input and CMFB pairs in one p-well in deep n-well,
then the loads, stage 2, CMFB mirror and body bias in one n-well. The resistors stand above the
right part of the channel, and every resistor end points down into it. The cell is 200 by
118 µm.

| Devices | Drawn as | Matching |
|---|---|---|
| xm1p, xm1n | four units a side, each two fingers of w=7.5, l=1 | common-centroid with xm5a and xm5b, order A B B A Ca Cb Cb Ca A B B A |
| xm5a, xm5b | two units a side of w=4, l=1 | as above, in the same p-well |
| xm2p, xm2n, xm3p, xm3n | units of w=8, l=2, two a load and three a stage-2 device | interdigitated P3 N3 P2 N2 P3 N3 N2 P2 N3 P3, with a w=8 dummy at each end |
| xm4p, xm4n | two units a side of w=4.5, l=2 | interdigitated P N N P, with a dummy at each end |
| xmt, xm5t | one finger each, w=6 and w=2 | as in ota1_core, because narrow fingers would carry less than their share of the bias units |
| xcs1p/n, xcop/n | one MIM plate each, each sense bypass standing over an output-sense bypass | the two columns side by side, one orientation |
| xccp, xccn | one MIM plate each | side by side |
| xrzp, xrzn | two straight segments of 34.15 µm each | interleaved p n p n, joined at the top (xrzp on metal1, xrzn on metal2) |
| xrs1p, xrs1n, xro1p, xro1n, xrb | one snake device each | side by side, each pair in one orientation |

netgen merges the parallel fingers, so the netlist keeps one line for each transistor. The only
change in the netlist is the nulling resistor, which is now the subcircuit ota2_rz of two
segments. Each segment brings its own contact head, so the two segments of 34.15 µm hold the
value of one device of 69.28 µm (68.27 kΩ at tt) within 0.01 %.

## Snake resistors

The sense, output-sense and body resistors are each drawn as one serpentine device of the
generator (`snake 1`), which Magic extracts as one resistor. With an even number of fingers both
ends sit at the bottom of the outer fingers. The extracted l is a little less than the fingers'
total length. On trial cells it came out as N·L - 4.16 + 0.13·(N - 1) µm for N fingers of L µm,
so each finger length was chosen to land on the schematic's l.

| Resistor | Fingers | Finger length, µm | Extracted l, µm | Schematic l, µm |
|---|---|---|---|---|
| xrs1p, xrs1n | 30 | 100.34 | 3009.81 | 3009.8 |
| xro1p, xro1n | 20 | 100.4 | 2006.31 | 2006.25 |
| xrb | 6 | 84.06 | 500.85 | 500.86 |

Each sense resistor has its stage-1 end on the left and its sense end on the right, and the
output-sense resistors likewise, so that d1n and outn reach no farther along the channel than
d1p and outp.

## Area

The first cut (commit e2bb522) drew the snakes in fingers of 83.6 µm, 36 and 24 of them, and put
the six capacitors in one row. It passed DRC and LVS on the first run at 27,706 µm². The
resistors then stood about 20 µm lower than the transistor stack, so we lengthened the fingers
to fill its height (25,749 µm², commit fa749be). The capacitor row was still 38 µm wider than the
transistor rows, so each 250 fF sense bypass now stands over a 50 fF output-sense bypass, whose
plate fits between the two leads that the upper plate sends down to the channel (23,542 µm²,
commit bb47531).

The first try of that stack failed DRC. The lead of each sense bypass's top plate came within
1.34 µm of the MIM below it (capm.11, 16 places in Magic's rules) and within 1.2 µm of its metal3
bottom plate (capm.2b_a, 2 places in KLayout's deck). Moving the lower capacitor 0.9 µm to the
right, so that it sits midway between the two leads, cleared both.

## Extraction

The extraction holds 26 nets, 47 transistor fingers (four of them dummies), 9 resistors, 6 MIM
capacitors and 170 wiring capacitors, 815 fF in all. ota1_core's extraction, drawn with resistor
segments, holds 192 nets, 56 transistor fingers, 176 resistors and 747 wiring capacitors. The
stage-1 nodes carry 81 fF each and the outputs 106 fF (outp) and 102 fF (outn), mostly to vss and
vdd. A further 44 fF on each side lies between the Miller capacitor's plates, where the top plate's
metal4 lead crosses the metal3 bottom plate, and 12 to 14 fF between each stage-1 node and sense in
the same way at the sense bypass.

The extraction costs 11 to 13 % of the unity-gain frequency, 3 to 4 degrees of phase
margin, and 9 degrees of common-mode margin at ss_cold. We reran `ota2_loop` at tt on copies of
the fa749be extraction with the wiring capacitors of one group of nets deleted. The stage-1 nodes
account for most of the loss, then the outputs.

| Wiring capacitors deleted | none | d1p, d1n | outp, outn | sense, ocm | inp, inn, tail | zp, zn | body | every one, scaled by 0.55 |
|---|---|---|---|---|---|---|---|---|
| ugb_mhz at tt | 4.957 | 5.405 | 5.269 | 5.072 | 5.049 | 4.980 | 4.980 | 5.261 |

The schematic gives 5.658 MHz. The stage-1 nodes reach from the capacitors and resistors at the
bottom of the cell to the stage-2 gates at the top, and their largest parts are to vss (22 fF),
vdd (11 to 15 fF) and the tail (8 to 9 fF, beside the pair's drains). Shortening d1n's and outn's
channel tracks by the pairing above moved the unity-gain frequency from 4.957 to 4.961 MHz.
Every row holds with a wide margin, so the floorplan stays.

## Figures

Every figure comes from `ota2_loop`. The extracted ones are from `make layout && signoff run -j 2
signoff/ota2.toml` on commit bb47531 (SIGNOFF PASS), the schematic ones from `signoff sim -j 2
signoff/ota2.toml ota2_loop --corner tt,ss_cold,ff_hot --schematic` on the same commit, where
the netlist no longer carries wire estimates. The input common-mode rows ran at ss_cold with
vicm at 0.40 and 0.50 V.

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold, vicm 0.40 V | ss_cold, vicm 0.50 V |
|---|---|---|---|---|---|---|
| phase margin, deg, extracted | ≥ 45 | 67.95 | 73.62 | 63.62 | 73.60 | 73.64 |
| phase margin, deg, schematic | ≥ 45 | 71.21 | 77.42 | 66.59 | 77.41 | 77.43 |
| common-mode phase margin, deg, extracted | ≥ 45 | 97.67 | 82.00 | 99.95 | 81.15 | 82.80 |
| common-mode phase margin, deg, schematic | ≥ 45 | 102.53 | 91.07 | 103.54 | 90.67 | 91.45 |
| unity-gain frequency, MHz, extracted | | 4.961 | 3.238 | 6.221 | 3.239 | 3.237 |
| unity-gain frequency, MHz, schematic | | 5.658 | 3.641 | 7.139 | 3.642 | 3.639 |
| DC gain, dB, extracted | | 55.25 | 53.16 | 55.53 | 53.18 | 53.13 |
| DC gain, dB, schematic | | 55.27 | 53.27 | 55.50 | 53.29 | 53.24 |
| supply, µA, extracted | | 9.082 | 6.583 | 12.02 | 6.572 | 6.594 |
| supply, µA, schematic | | 9.067 | 6.617 | 11.98 | 6.608 | 6.627 |

The schematic with its old wire estimates of 49 fF in all (commit fbd0a06, `signoff sim -j 2
signoff/rto_sdm.toml ota2_loop --corner tt,ss_cold,ff_hot`) gave phase margins of 70.84, 77.02
and 66.26 degrees and common-mode margins of 101.68, 90.09 and 102.79 degrees at tt, ss_cold and
ff_hot.

We also ran the passive crossings, where ota1's common-mode loops once missed 45 degrees, with
the same corners as `make crossings` in a scratch configuration on commit 0f8d81c. At
ss_cold_rc_low (ss, 0.9 V, 0 C, resistors and capacitors low) the common-mode margin is 62.03
degrees extracted against 72.60 on the schematic, and the phase margin 67.06 against 70.82. At
ff_hot_rc_high they are 107.87 against 111.45 and 67.23 against 69.73 degrees. These corners
hold no locked row for ota2.

The modulator's block benches that hold ota2_core were run at tt on commit bb47531 with
`signoff sim -j 1 CONFIG BENCH --corner tt`. CONFIG was a scratch configuration that includes
`signoff/rto_sdm.toml` and gives ota2_core its layout, and then `signoff/rto_sdm.toml` itself,
where ota2_core is the schematic.

| Bench at tt | ota2_core extracted | ota2_core schematic |
|---|---|---|
| `ota2_loop` phase margin, deg | 67.95 | 71.21 |
| `ota2_loop` unity-gain frequency, MHz | 4.961 | 5.658 |
| `ota2_loop` common-mode phase margin, deg | 97.67 | 102.53 |
| `model` SNDR at -6 dBFS, dB | 72.41 | 72.88 |
| `model` SQNR, dB | 73.57 | 73.98 |
| `model` noise, µV rms | 19.44 | 19.44 |
| `model` block run, ota2 gain | 578.7 | 580.1 |
| `model` block run, ota2 unity-gain frequency in its integrator, MHz | 4.466 | 4.687 |

The model bench also ran at ss_cold and ff_hot on commit 1584de5, with the same geometry as
bb47531 and the same two configurations.

| `model`, dB | ss_cold, extracted | ss_cold, schematic | ff_hot, extracted | ff_hot, schematic |
|---|---|---|---|---|
| SNDR at -6 dBFS | 71.74 | 71.70 | 71.66 | 71.65 |
| SQNR | 72.45 | 72.72 | 72.89 | 72.45 |

The model's SNDR is a single seeded run, and it moves by about a decibel with block figures that
hardly differ. The fa749be layout gave ota2 figures within 0.02 % of these (4.467 MHz) and
73.52 dB. The whole-circuit benches (sdm_dc, supply, agreement and power_down) were not run
with the drawn ota2_core.
