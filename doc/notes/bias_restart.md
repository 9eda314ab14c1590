# Bias restart after power-down

While pd is high the bias holds g at vdd and a at vss, so the core rests in its zero-current
state. When pd falls it must start again through its own start-up circuit, within the same 50 us
as after a supply ramp and within the 20 us stretch at ss_cold.

## Bench case

`bench/bias_start.sp` has a fifth case for this. Its supply ramps over 10 us like the second
case, pd rises at 100 us, long after the bias has settled, and falls 20 us later, at vdig with
2 ns edges through 500 ohm. The settling time runs from the moment pd falls through half its
height, with the same measure as the supply cases (IB within 1 % of its own final value, which
must lie within 10 % of the design current). The post also refuses a value unless the pulse lasts
20 us and IB has fallen below 1 % of the design current over the last 5 us of power-down, so a
bias that never stopped cannot pass as a fast restart. It prints `settle_restart_us`, and
`settle_us` is the worst of all five cases.

## What the first cut did

The first power-down cut held s low with an nfet while pd was high, and cut the pull-up xmleak
with a series pfet. On release, s had to climb from 0 V through the pull-up alone, because xcs
only couples a supply ramp into s. `signoff sim -j 1 signoff/rto_sdm.toml bias_start --corner
ss_cold` on commit c41160a gave `settle_restart_us = 48.29`, which met the 50 us row by 1.7 us
and missed the 20 us stretch at ss_cold. A scratch copy of the deck that saved the case's inner
nodes (not committed) showed s rising at about 22 mV/us after pd fell, so xms only pulled g down
some 25 us later, and the core then took its usual 10 us to settle.

## Fix

s is now held at vdd in power-down by a minimum pfet (xps, gate on pdb), and xms reaches vss
through a series nfet, xmscut, with its gate on pdb. While pd is high xmscut is off, so the high
s costs no current, and g stays at vdd through xpg. When pd falls, pdb rises, xpg lets go of g
and xmscut closes under an s that is already high, so xms kicks the core at once, as after a
fast supply ramp. xmk then pulls s down once a nears its level, as before. xmscut has W/L 13
against the 2 of xms, so the kick keeps its strength. The series cut on the pull-up is gone,
because the pull-up and xps now pull s the same way.

The runs before the fix are `signoff sim -j 1 --out build/pd-bias_start-CORNER signoff/rto_sdm.toml
bias_start --corner CORNER` on commit c41160a (at tt, the same deck with the post run by hand on the
state of commit 5292bbe). The runs after it are the same command with `--out
build/pd-bias_start-CORNER-a1` on commit eb4b64c. Times in us:

| Corner | Cell | 1 us ramp | 10 us ramp | dip | restart | settle_us |
|---|---|---|---|---|---|---|
| tt | first cut | 8.557 | 1.565 | 9.992 | 10.288 | 10.288 |
| tt | s held high | 8.293 | 1.367 | 9.992 | 8.857 | 9.992 |
| ss_cold | first cut | 5.196 | 2.767 | 14.863 | 48.290 | 48.290 |
| ss_cold | s held high | 5.567 | 6.823 | 14.864 | 10.435 | 14.864 |
| ff_hot | first cut | 8.148 | 0.167 | 7.028 | 8.955 | 8.955 |
| ff_hot | s held high | 8.037 | 0.231 | 7.028 | 8.210 | 8.210 |

The dip is still the slowest case at tt and ss_cold, and the restart is the slowest at ff_hot.
IB in the last 5 us of power-down is below 0.1 pA at every corner (`ib_pd_na`). The resting
currents did not move (`ib_ua` 0.9797, 0.8037 and 1.2501, `cell_ua` 3.2112, 2.6005 and 4.1663 at
tt, ss_cold and ff_hot).

The 10 us ramp at ss_cold got 4 us slower. A scratch copy of the deck that saved this case's inner
nodes showed why. pdb comes from an inverter on vdd, so during a ramp it stays near 0 V until vdd
passes about 0.5 V, and xmscut holds off the kick until then. The core now starts at the end of
the ramp rather than halfway up it. The case stays 8 us under the dip, so we left it.
