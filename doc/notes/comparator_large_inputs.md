# Comparator decisions at large inputs

Once the integrators rail, v2 reaches about 0.87 V across, and the comparator must still decide
its sign. The drawn comparator did not at slow corners. It decided large inputs the wrong way,
which drove the integrators further onto their rails, and the loop never came back.

## What failed

The `comparator` bench now follows its six 1 mV edges with 0.2, 0.3, 0.4, 0.5, 0.6, 0.7 and
0.87 V across, each of either sign, through 1 kohm and 1 pF a side, and reads each bit at clk's
falling edge. The sign changes at eight of those edges and repeats at six, so neither a late
decision nor a comparator that only toggles reads right (commit e08c665 alternated it at every
edge). The figure is `large_wrong`, held by the row `comparator_large_sign`. On commit e08c665, with the comparator
of commit 17501cc, the bench gave these wrong decisions (`signoff sim` in both configurations):

| Corner | Comparator alone extracted | Every cell extracted |
|---|---|---|
| tt | 0 | 0 |
| ss_cold | 8 (every input of 0.5 V or more) | 8 (the same) |
| ff_hot | 0 | 0 |

The whole circuit fails with it at ss_cold. `full_scale` holds the input at full scale for 40 µs
and then at +0.25 FS, and judges the 256 cycles that open 40 cycles after the step. On the same
netlist its post gave no figure, because both integrators were still on their rails when the
window opened (v1 at -0.89 V and v2 at +0.87 V across). With a 2 ns maximum step the bit was 0
in every cycle from cycle 10, which is 125 % FS from +0.25 FS. `make slow-ramp` ramps vdd, vdig
and both references together over 200 µs with the clocks running from the start. There the bit
was 1 in every cycle from 126.6 µs (vdd about 0.57 V), the integrators railed the other way, and
the window's bits read +1.000, 75 % FS from the input.

## Cause

Two things add up. The first is in the layout. The metal3 lines of la and fa stood side by side,
1.53 µm apart, and the extraction gave 0.80 fF from fa to la against 0.10 fF from fa to lb (the
b side mirrors it). A large input pulls fa down by most of vdd within about 3 ns of clki, before
the latch tail is up, so la starts its race below ground and xlpb turns on harder than xlpa.

The second is in the sizing. The holds xrsa and xrsb (0.42 µm) are weaker than the latch pfets
(4 µm lvt), so the latch starts as soon as t2 comes up, whatever fa and fb are doing, and the
bit is settled by a race between the two sides. The layout repair alone showed this. With the
shields below and holds of 0.55 µm every corner decided right, but over six mismatch samples at
fs_cold, five decided some large inputs wrong, down to -0.2 V. In the first of them, 5 ns after
the edge of a -0.2 V input, fb was at 0.81 V and fa at 0.89 V, and still la rose faster and won.

## Attempts

Each row is the `comparator` bench on a scratch drawing, with every cell extracted, from the
scratch configuration build/cross_comparator.toml (the modulator's configuration with crossing
corners added). Mismatch samples are six fixed seeds at each of fs_cold and ss_cold.

| Drawing | Decision at ss_cold, ns | Wrong at the corners | Samples with wrong decisions |
|---|---|---|---|
| as drawn (comparator alone extracted) | 25.04 | 8 at ss_cold | |
| la and lb metal3 one gap further out (comparator alone) | 23.88 | 6 at ss_cold | |
| and a grounded metal3 line between fa and la, fb and lb | 24.26 | 2 at fs_cold (±0.87 V) | |
| and holds of 0.55 µm | 26.98 | none | 5 of 6 at fs_cold (ss_cold not run) |
| and holds of 1 µm | 38.21 | none | none |
| holds of 0.7 µm, latch pfets of 2 µm | 36.28 | none | none |
| holds of 0.55 µm, latch pfets of 2 µm | 31.64 | none | 2 of 6 at fs_cold |
| holds of 1 µm, input pair of 8 µm | 31.67 | none | none |
| and sa and sb buffer nfets of 1.68 µm | 29.26 | none | none |
| the same without the shields | 30.90 | none | not run |
| holds of 1 µm, input pair of 10 µm, buffer nfets of 1.68 µm | 26.66 | none at ss_cold, the only corner run | not run |
| and buffer nfets of 2.5 µm (drawn) | 25.93 | none | none |

Holds of 1 µm keep la and lb down while fa and fb are high, so the latch waits for the first
stage to let one side go. They release later, and at ss_cold that cost 14 ns against the
shielded drawing with its 0.42 µm holds. The time went into
the first stage, which must pull fa down to the release point through its wiring, and into la's
slow rise while xrsa still conducts. A wider input pair buys the first, a stronger nfet in the
sa and sb buffers the second. The shields also save about 1.6 ns, because at 1 mV both sides are
kicked below ground. Widening the tail from 4 to 6 µm gained nothing. Weaker latch pfets, which
let smaller holds hold, cost about 5 ns more than they saved (31.64 ns with 0.55 µm holds against
26.98 ns with the 4 µm pfets).

## Repair

| Device or wire | Before | After |
|---|---|---|
| xinp, xinn (nfet_01v8_lvt, l = 0.15) | w = 6, two units of 3 | w = 10, two units of 5 |
| xrsa, xrsb (nfet_01v8_lvt, l = 0.15) | w = 0.42 | w = 1 |
| xbna, xbnb (nfet_01v8, l = 0.15) | w = 0.84 | w = 2.5 |
| metal3 lines of la and lb | 1.53 µm from fa's and fb's | 3.06 µm, with a vss line between |

The extraction now gives 0.14 fF from fa to la and 0.10 fF from fa to lb, and 123.4 fF of wiring in all. The comparator
configuration ends SIGNOFF PASS with DRC and LVS clean (`signoff run -j 3
signoff/comparator.toml` on the drawing of this repair). The cell grew from 871 to 937 µm².

| Comparator bench, drawing of this repair | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision at 1 mV, ns, every cell extracted | 6.42 | 25.93 | 3.03 |
| decision at 1 mV, ns, comparator alone extracted | | 24.56 | |
| wrong large decisions | 0 | 0 | 0 |

At the crossings in build/cross_comparator.toml every large input was decided right: ss at 0.9 V
and 70 C (10.04 ns), ss_cold with vdig at 1.6 V (25.83 ns), fs at 0.9 V and 0 C (14.84 ns) and sf
at 0.9 V and 0 C (22.09 ns). So were all twelve mismatch samples. These runs alternated the sign at every edge. With
the present order (`signoff sim -j 6 --out build/cmp-order` and `--out build/cmp-order-mc` on the
same scratch configuration) every corner, crossing and mismatch sample again decided all 14 right,
with the same decision times.

The input pair's gates load v2 more, so the comparator's input estimate in `ota2_loop` and in the
model's integrator and DAC decks went from 10 to 20 fF, the full oxide and overlaps of a 10 µm
pair plus the 1.5 fF of drawn wiring on each input, which bounds it from above. The SDC takes the new decision times.
In power-down the modulator draws 0.6825 µA at ff_hot, as before.

The 40-cycle whole-circuit run at tt (`signoff sim -j 1 --out build/time40-new2
signoff/rto_sdm.toml sdm_dc --corner tt --at cycles=40`) ran side by side with the same run on
commit b188cff, beside three other simulations. It took 97.2 s against 98.0 s (85.6 s against
87.1 s of analysis), with 8,631 accepted time points against 8,452, so the repair costs no
measurable time.

## Whole circuit

The runs below are on commit e77d16c or its drawing, at ss_cold, each beside two to four other
simulations.

| Run | Weighted mean | Error, % FS | Toggles in the window | Wall time |
|---|---|---|---|---|
| `full_scale` (`signoff sim -j 1 --out build/fs-new signoff/rto_sdm.toml full_scale --corner ss_cold`) | 0.25281 | 0.281 | 137 | 6 min 35 s |
| the same deck with a 2 ns maximum step and reltol 1e-4, from a scratch configuration | 0.25293 | 0.293 | 173 | 17 min 39 s |
| `make slow-ramp` | 0.25281 | 0.281 | 175 | 23 min 00 s |

CI on commit 9e4a9e1 gave the same 0.2808 % FS for `full_scale` in 5 min 38 s, and so did CI on
commit 2a028fe (4 min 25 s), with the comparator
figures of the tables above at every corner.

In the slow ramp the clock reaches vdd/2 from 100 µs, and no integrator output comes within 0.1 V
of a rail after 150 µs. The bias is within 1 % of its final value from 186 µs, while vdd is still
rising.
