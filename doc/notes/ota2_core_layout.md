# ota2_core layout

ota2_core is drawn by `layout/ota2_core.tcl` from the kit's device generators, with the rows,
channels and spine of ota1_core. One passive channel runs along the bottom of the cell. The
capacitors stand above its left part, and the three transistor rows are stacked over them: the
sinks and bias devices on the substrate, the input and CMFB pairs in one p-well in deep n-well,
then the loads, stage 2, CMFB mirror and body bias in one n-well. The resistors stand above the
right part of the channel, and every resistor end points down into it. The cell is 219 by
118 µm.

| Devices | Drawn as | Matching |
|---|---|---|
| xm1p, xm1n | four units a side, each two fingers of w=7.5, l=1 | common-centroid with xm5a and xm5b, order A B B A Ca Cb Cb Ca A B B A |
| xm5a, xm5b | two units a side of w=4, l=1 | as above, in the same p-well |
| xm2p, xm2n, xm3p, xm3n | units of w=8, l=2, two a load and three a stage-2 device | interdigitated P3 N3 P2 N2 P3 N3 N2 P2 N3 P3, with a w=8 dummy at each end |
| xm4p, xm4n | two units a side of w=4.5, l=2 | interdigitated P N N P, with a dummy at each end |
| xmt, xm5t | one finger each, w=6 and w=2 | as in ota1_core, because narrow fingers would carry less than their share of the bias units |
| xcs1p/n, xcop/n, xccp/n | one MIM plate each | side by side in pairs, bottoms aligned |
| xrzp, xrzn | two straight segments of 34.15 µm each | interleaved p n p n, joined at the top (xrzp on metal1, xrzn on metal2) |
| xrs1p, xrs1n, xro1p, xro1n, xrb | one snake device each | none needed, because no ratio depends on them |

netgen merges the parallel fingers, so the netlist keeps one line for each transistor. The only
change in the netlist is the nulling resistor, which is now the subcircuit ota2_rz of two
segments. Each segment brings its own contact head, so the two segments of 34.15 µm hold the
value of one device of 69.28 µm (68.27 kΩ at tt) within 0.01 %.

## Snake resistors

The sense, output-sense and body resistors are each drawn as one serpentine device of the
generator (`snake 1`), which Magic extracts as one resistor. Its two ends sit at the bottom of the
outer fingers when the number of fingers is even. The extracted l is a little less than the
fingers' total length. On trial cells it came out as N·L - 4.16 + 0.13·(N - 1) µm for N fingers
of L µm, so each finger length was chosen to land on the schematic's l.

| Resistor | Fingers | Finger length, µm | Extracted l, µm | Schematic l, µm |
|---|---|---|---|---|
| xrs1p, xrs1n | 30 | 100.34 | 3009.81 | 3009.8 |
| xro1p, xro1n | 20 | 100.4 | 2006.31 | 2006.25 |
| xrb | 6 | 84.06 | 500.85 | 500.86 |

The first cut used fingers of 83.6 µm (36 and 24 of them) and was 27,706 µm². The resistors
then stood about 20 µm lower than the transistor stack, so we lengthened the fingers to fill its height,
which brought the cell to 25,749 µm².

## Extraction

DRC (KLayout's deck and Magic's full rules) and LVS passed on the first run. The extraction holds
26 nets, 47 transistor fingers (four of them dummies), 9 resistors, 6 MIM capacitors and 170
wiring capacitors, 822 fF in all. The stage-1 nodes carry 81 fF (d1p) and 84 fF (d1n), and the
outputs 108 fF and 105 fF, mostly to vss and vdd. A further 44 fF on each side lies between the
Miller capacitor's plates, where the top plate's metal4 lead crosses the metal3 bottom plate.

The extraction costs 12 % of the unity-gain frequency at every corner and 3 to 4 degrees of
phase margin. We reran `ota2_loop` at tt on copies of the extraction with the wiring capacitors of
one group of nets deleted. The stage-1 nodes account for most of the loss, then the outputs.

| Wiring capacitors deleted | none | d1p, d1n | outp, outn | sense, ocm | inp, inn, tail | zp, zn | body | every one, scaled by 0.55 |
|---|---|---|---|---|---|---|---|---|
| ugb_mhz at tt | 4.957 | 5.405 | 5.269 | 5.072 | 5.049 | 4.980 | 4.980 | 5.261 |

The schematic gives 5.658 MHz. The stage-1 nodes reach from the capacitors and resistors at the
bottom of the cell to the stage-2 gates at the top, so most of their wiring is the spine line
and the four channel tracks. Every row holds with a wide margin, so the floorplan stays.

## Figures

Every figure comes from `ota2_loop`. The extracted ones are from `make layout && signoff run -j 2
signoff/ota2.toml` on commit fa749be (SIGNOFF PASS), the schematic ones from `signoff sim -j 2
signoff/ota2.toml ota2_loop --corner tt,ss_cold,ff_hot --schematic` on the same commit, where
the netlist no longer carries wire estimates. The input common-mode rows were run with
`--at vicm=0.40,0.50` at ss_cold.

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold, vicm 0.40 V | ss_cold, vicm 0.50 V |
|---|---|---|---|---|---|---|
| phase margin, deg, extracted | ≥ 45 | 67.92 | 73.57 | 63.60 | 73.55 | 73.59 |
| phase margin, deg, schematic | ≥ 45 | 71.21 | 77.42 | 66.59 | 77.41 | 77.43 |
| common-mode phase margin, deg, extracted | ≥ 45 | 98.12 | 82.62 | 100.36 | 81.78 | 83.42 |
| common-mode phase margin, deg, schematic | ≥ 45 | 102.53 | 91.07 | 103.54 | 90.67 | 91.45 |
| unity-gain frequency, MHz, extracted | | 4.957 | 3.237 | 6.215 | 3.238 | 3.236 |
| unity-gain frequency, MHz, schematic | | 5.658 | 3.641 | 7.139 | 3.642 | 3.639 |
| DC gain, dB, extracted | | 55.25 | 53.16 | 55.53 | 53.18 | 53.13 |
| DC gain, dB, schematic | | 55.27 | 53.27 | 55.50 | 53.29 | 53.24 |
| supply, µA, extracted | | 9.082 | 6.583 | 12.02 | 6.572 | 6.594 |
| supply, µA, schematic | | 9.067 | 6.617 | 11.98 | 6.608 | 6.627 |

The schematic with its old wire estimates (commit fbd0a06, `signoff sim -j 2
signoff/rto_sdm.toml ota2_loop --corner tt,ss_cold,ff_hot`) gave phase margins of 70.84, 77.02
and 66.26 degrees and common-mode margins of 101.68, 90.09 and 102.79 degrees at tt, ss_cold and
ff_hot. Those estimates came to 49 fF in all.

The modulator's block benches that hold ota2_core were run at tt with the drawn ota2_core added
to the modulator's configuration (a scratch configuration that includes `signoff/rto_sdm.toml`
and gives ota2_core its layout), beside the same command on `signoff/rto_sdm.toml`, where ota2_core
is the schematic. Both ran on commit fa749be.

| Bench at tt | ota2_core extracted | ota2_core schematic |
|---|---|---|
| `ota2_loop` phase margin, deg | 67.92 | 71.21 |
| `ota2_loop` unity-gain frequency, MHz | 4.957 | 5.658 |
| `model` SNDR at -6 dBFS, dB | 73.52 | 72.88 |
| `model` SQNR, dB | 74.29 | 73.98 |
| `model` ota2 gain, ota2_a0 | 578.75 | 580.13 |
| `model` ota2 unity-gain frequency in its integrator, MHz | 4.467 | 4.687 |

With the same seed, the model's SNDR rose by 0.64 dB. The two block runs differ mainly in ota2's own figures
and in the second DAC's pulse areas (by 0.07 %), and we have not looked further into
the rise.
The whole-circuit benches (sdm_dc, supply, agreement and power_down) were not run here.
