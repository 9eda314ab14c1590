# Comparator layout

The comparator is drawn by `layout/comparator.tcl` in columns, as the rto_dac drivers are. Each
column holds a pfet over the vdd rail and an nfet under the substrate rail, with their gate
contacts facing each other across a channel of seven metal2 tracks. Where both devices take the
same gate, one metal1 line joins them. The pfets' contacts drop to two tracks over the vdd rail
and the nfets' rise to two tracks under the substrate rail, and each net that reaches more than
one channel gets one metal3 line between two columns. The input pair stands in a row of its own
over the substrate rail, with its drain and tail tracks below it and its gate tracks above it,
and a second substrate rail closes the cell at the top.

| Columns, left to right | Devices (pfet / nfet) |
|---|---|
| 0 to 4 | xqp3/xqn3, xqp2/xqn2, xqp1/xqn1, xbpa/xbna, xlpa/xlna |
| 5 to 8 | xpra/xrsa, xtail2/xtail (one unit each), the same again, xprb/xrsb |
| 9 to 13 | xlpb/xlnb, xbpb/xbnb, xbp1/xbn1, xbp2/xbn2, xbp3/xbn3 |
| 14 to 19 | xpip/xpin, xgdp/xgdn, xgcp/xgcn, xcip/xcin, xcip, xckp/xckn |

## Matching

Columns 0 to 13 are mirror images about the centre line between columns 6 and 7, apart from
the gate nets of columns 0 and 13 (vdd and pdb). The input pair is common-centroid (xinp, xinn,
xinn, xinp, each unit w = 5) with a shorted dummy at each end. Every drain in the pair has its
own source on one side and the other side's drain on the other. fa and fb run on either side of
the tail track, fb and inn are drawn as long as fa and inp, and the drain and tail stubs all reach
as deep as fa's track, so that each crosses the other two tracks. The metal3 lines of fa and fb
stand at ±1.53 µm and end at the same height. The metal3 lines of la and lb stand at ±4.59 µm,
with a grounded metal3 line at ±3.06 µm between each of them and its side's first-stage line, so
that a fast step on fa or fb does not reach the latch nodes. la and lb, and q and qb, are mirror
images in x on neighbouring gate tracks. The clock lines take the two lowest gate tracks and fa and fb the
highest, four tracks away. clki and clkb come in from the clock columns on the right and run on
over the a side as far as they reach over the b side, so that the metal3 lines of fa, fb, la and
lb each cross both of them once. These crossings are the only places where a clock line meets an
input line.

The extraction at tt gives these wiring capacitances (every capacitor on the net, in fF):

| fa | fb | la | lb | sa | sb | q | qb | clki | clkb |
|---|---|---|---|---|---|---|---|---|---|
| 8.06 | 7.97 | 9.95 | 9.95 | 6.15 | 6.13 | 9.81 | 9.39 | 13.78 | 9.26 |

These come from the extraction of the modulator's configuration at tt (`signoff sim -j 3 --out
build/cmp-final signoff/rto_sdm.toml comparator --corner tt,ss_cold,ff_hot`, on the drawing of
the repair for large inputs). fa couples 0.14 fF to la and 0.10 fF to lb.

## Design failures

The first draft failed DRC on an n-well notch between the generators' wells of the two xtail2
units (nwell.2a and hvi.5), which a taller n-well closed, on metal1 and metal2 spacing where both
contacts of a dummy dropped to a via on the substrate rail (the dummies are now tied to the rails
on metal1), and on metal2 notches where a via1 pad sat within half a micron of a via2 pad on a
0.3 µm track. The tracks are now 0.38 µm wide, as wide as the via2 pad. LVS failed only on the
wire estimates, which the netlist has lost.

The first extraction (commit 47522fe) latched the same bit at every edge, whatever the sign of
the 1 mV input. fa carried 6.41 fF and fb 5.48 fF, of which 2.58 and 1.55 fF to tail, because fa's
track lay next to tail's and fa's drains had a tail source on both sides. With the track order
fa, tail, fb and the inner units turned round, the totals matched, but the comparator still chose
one side. fb's and lb's metal3 lines crossed clkb, which then only reached over the b side, and
clkb's 1 V fall put 0.11 fF of charge on fb alone. At 1 mV a few tenths of a femtofarad on one side
decide the bit. Extending the clock lines over the a side fixed it (commit 3a4c23f). A later try
without the deep stubs in the pair left fa 0.5 fF heavier than fb and failed the same way at
ss_cold, so the stubs stay.

The row then missed at ss_cold: 48.28 ns against 30 (8.74 ns at tt, 3.21 ns at ff_hot). In scratch
copies of that ss_cold run we removed the extracted capacitors of some nets only, and then scaled
some devices with the extracted wiring kept:

| Scratch run at ss_cold, extraction of commit 3a4c23f | Decision, ns |
|---|---|
| as extracted | 48.26 |
| without the wiring of fa and fb | 34.45 |
| without the wiring of la and lb | 38.98 |
| without the wiring of sa and sb | 44.54 |
| without the wiring of q and qb | 43.57 |
| without the wiring of clki, clkb and clkn | 44.27 |
| without any wiring | 27.69 |
| input pair and tail at twice the width | 32.12 |
| input pair and tail at three times the width | 29.64 |
| xrsa and xrsb at w = 0.42 | 31.26 |
| xrsa and xrsb at w = 0.42, xlpa and xlpb at w = 3, xtail2 at w = 6 | 27.73 |

The first stage is where the wiring costs most. fa falls slower under its extra 6.8 fF, so xrsa
holds la down longer against the latch's pull-up. A minimum reset device releases la at a higher
fa and takes 0.6 fF of gate off fa and fb, and wider latch pfets pull la and lb up faster through
their wiring. The last row was drawn (commit 842f81a). It leaves the input pair, and so the load on
ota2 and the kickback, as before.

| Resize | Before | After |
|---|---|---|
| xrsa, xrsb (nfet_01v8_lvt, l = 0.15) | w = 1 | w = 0.42 |
| xlpa, xlpb (pfet_01v8_lvt, l = 0.35) | w = 2 | w = 3 |
| xtail2 (pfet_01v8_lvt, l = 0.35) | w = 4 | w = 6, two units of 3 |

The holds later went back to 1 µm, with a 10 µm input pair and stronger sa and sb buffers,
because with 0.42 µm holds the latch starts before the first stage has let one side go and
large inputs were decided the wrong way (design note on comparator decisions at large inputs).

## Figures

The cell is 838.51 µm² and its extraction holds 109.9 fF of wiring. The decision time comes from
the `comparator` bench (1 mV of each sign through 1 kohm, both DACs with their resistors, 10 fF on
q and qb, the level shifter into 15 fF). The extracted figures come from `signoff run -j 2
signoff/comparator.toml` on commit 842f81a, which ends SIGNOFF PASS, and the schematic ones from
`signoff sim -j 2 signoff/comparator.toml comparator --corner tt,ss_cold,ff_hot --schematic` on the
same commit (no wire estimates).

| Decision time, ns | tt | ss_cold | ff_hot |
|---|---|---|---|
| extracted | 6.78 | 28.23 | 3.03 |
| schematic | 4.06 | 15.86 | 1.97 |

The margin at ss_cold is 1.8 ns. The row holds the deterministic offset of the drawing only,
because mismatch was not simulated, and a random offset of the pair larger than 1 mV would turn
the bench's bits round rather than slow them.

The block benches that hold the comparator were run at tt with the extraction, from a scratch
configuration that adds the comparator's layout key to `signoff/rto_sdm.toml` (`signoff sim -j 1
build/with_comparator.toml BENCH --corner tt`), and with its schematic from `signoff sim -j 1
signoff/rto_sdm.toml BENCH --corner tt`, both on commit 842f81a. ota1_core, rto_dac and the level
shifter are extracted in both.

| Bench at tt | Figure | Comparator extracted | Comparator schematic |
|---|---|---|---|
| `dac_isi` | isi_pct, % | 0.00583 | 0.00801 |
| `dac_isi` | fs_v, V | 0.49992 | 0.49992 |
| `model` | sndr_db, dB | 73.18 | 73.62 |
| `model` | sqnr_db, dB | 73.92 | 73.96 |
| `model` | comparator_delay_s, ns | 7.09 | 4.37 |
| `level_shifter` | rise_ns / fall_ns, ns | 0.62 / 4.06 | 0.54 / 3.77 |

The model's SNDR falls by 0.44 dB with the extraction, while its SQNR moves by 0.04 dB and its
noise estimate not at all. We have not looked into where the rest comes from.

## With every cell extracted

The modulator's configuration holds the same row, and there the two DACs and the level shifter
on q and qb are their extractions too. On commit e1bbd5d (bias drawn, ota2_core still a
schematic) `signoff run -j 5 signoff/rto_sdm.toml --only spec` gave 30.12 ns at ss_cold, over
the 30 ns row. Probing the latch in a scratch copy of that run
showed where the time went after the clock edge:

| Node crossing vdd/2 at ss_cold | Time, ns |
|---|---|
| clki | 3.2 |
| clkb (latch tail on) | 7.7 |
| la (latch decided) | 11.2 |
| sa | 14.2 |
| q rising | 20.7 |
| qb falling | 30.1 |

The latch decides within 12 ns, and the rest is the set-reset latch driving two DACs, the shifter
and their wiring. q rises through one 1.68 µm pfet at 0.9 V, and qb only falls once q is up,
through its three-high stack. In scratch copies of the same extraction a wider stack gained 0.6 ns,
3 µm set pull-ups (xqp1, xbp1) 3.7 ns, a tail inverter of twice the size 1.1 ns and 4 µm latch
pfets a further 1.6 ns. Those three were drawn (commit 6aad609), and the stack stays at
1.68 µm.

A wider latch tail also costs current in power-down. There clkb is high and xtail2 is off, but
its lvt leakage flows through the latch pfets, which are on, into la and lb held low. In the
`power_down` bench at ff_hot the comparator alone drew 0.76 µA with the 6 µm tail and 0.55 µA
with 4 µm, and 0.04 µA with a standard-threshold tail, which then took 120 ns to decide at
ss_cold. The tail went back to 4 µm, which costs 1.6 ns at ss_cold.

The figures below come from commit 6aad609.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision, ns, every cell extracted (`signoff sim -j 3 signoff/rto_sdm.toml comparator --corner tt,ss_cold,ff_hot`) | 6.37 | 26.45 | 2.93 |
| decision, ns, comparator extracted alone (`signoff run -j 3 signoff/comparator.toml`, SIGNOFF PASS) | 6.14 | 25.03 | 2.84 |
| power-down current of the whole modulator, µA (`power_down`, every cell extracted) | 0.100 | 0.079 | 0.682 |

The cell was then 871.38 µm² with 116.95 fF of wiring. After the repair for large inputs it is
937.12 µm² with 123.36 fF, and its decision times are those of the design note on comparator
decisions at large inputs.
