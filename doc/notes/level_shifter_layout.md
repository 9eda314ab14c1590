# Level shifter layout

The level shifter is drawn by `layout/level_shifter.tcl` from the kit's device generators. From
the bottom up it stacks the substrate rail on vss, the two lvt pull-downs with their gate contacts
below them, one channel of metal2 tracks (vss, x, y, vdig), the two cross-coupled pfets with their
gate contacts above them, and the n-well rail on vdig. The n-well holds the three pfets and sits
on vdig. The inverter stands on the right, with its two gates facing each other across the
channel, so that one metal1 line from x reaches both.

The pull-downs stand side by side with their sources on the left, and each sits under the drain
of the pull-up on its own node. The pull-ups are mirror images with their drains inside. x and y
cross on metal2 one track apart and rise on metal1 over the far pull-up's channel to its gate
contact. Both rises start at the lower track, and y carries an open copy of x's branch to the
inverter, so that the two nodes have the same wire length on every layer. The drain columns are
translates rather than mirror images, because the pull-downs share one orientation.

vdd has no device in the cell. It is labelled on its own piece of metal2 between in and inb, and
netgen matches it as a port like the other five (6 devices and 6 ports).

## First DRC run

The first draft failed `signoff run signoff/level_shifter.toml --only drc,lvs` on metal1 spacing
(m1.2, 4 places in KLayout's deck and 28 in Magic's rules), at the vias that take in and inb down
to metal2. Each via sat 0.3 µm below its gate contact and was joined to it by a 0.23 µm line, which
left a 0.025 µm notch between the via's metal1 pad and the contact's metal1. The via now sits
0.15 µm below the contact's centre, so its pad overlaps the contact's metal1, and both checks pass.

## Extraction

Magic extracts 15.4 fF of wiring in 19 capacitors. Of that, 5.5 fF lies between the two rails.
x carries 4.4 fF and y 4.0 fF, because x also couples 0.3 fF to out at the inverter and the two
tracks lie at different distances from the rails. out carries 1.5 fF. The delays with the
extraction and on the schematic, which no longer carries wire estimates, are given below. Both
come from the `level_shifter` bench, the extracted ones from `signoff run
signoff/level_shifter.toml` on commit 1b8d1a0 and the schematic ones from `signoff sim -j 1
signoff/level_shifter.toml level_shifter --corner tt,ss_cold,ff_hot --schematic` on commit
33ef543, which differs only in `signoff/rto_sdm.toml`.

| Delay, ns | tt | ss_cold | ff_hot |
|---|---|---|---|
| bit rising, extracted | 0.50 | 3.32 | 0.22 |
| bit rising, schematic | 0.43 | 3.05 | 0.18 |
| bit falling, extracted | 3.63 | 7.68 | 3.72 |
| bit falling, schematic | 2.82 | 6.86 | 2.69 |

The falling delay grows most, because x then rises through the weak pull-up (w=0.42, l=2), which
charges the extra wire. Every delay stays far below the 50 ns limit.
