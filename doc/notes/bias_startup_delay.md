# Bias start-up delay at ss_cold

## Measure

The start-up time of a supply case runs from the last time the supply climbs through 99.9 % of its final level until IB enters and stays within 1 % of its own final value. The final value is the time-weighted mean of IB over the last 20 us of the run. A case gives no value when that final value lies more than 10 % from the corner's design current (2·n·VT·ln K / R, with R from the replica resistor), so a bias that never starts, or one held partly on by its start-up, still fails. IB must also stay in its band for at least 50 us before the run ends. That is longer than the 20 us average on purpose, so a current still creeping at the end leaves the band and gets no value. settle_us is the worst of the four cases.

The earlier measure used a 2 % band around the design current. At ss_cold IB rests 1.99 % below that value (see IB against supply at ss_cold), so the old figure of 29.3 us looked like a slow creep into the band.

## What the new measure showed

With the new measure the circuit as it stood still read 27.9 us at ss_cold, so the band was not the cause. A probe of the 1 us ramp case (the same deck with the inner nodes of one case saved, a scratch run that is not committed) showed the core sitting at zero for about 15 us after the supply was up. Node s starts at ground, and the long pull-up xmleak (l=20) charged it at about 60 mV/us against the drain of the large sense device xmk, so xms only turned on after some 15 us. The kick then overshot. Node a reached 0.436 V against its final 0.398 V, IB peaked at 7 uA, and the excess charge on a (about 47 pF) decayed with the slow mode of the core, about 3 us. From the overshoot to 1 % took another 12 us.

The two attempts of the supply note (longer and wider pfets) and the cascodes it lists work on the resting value of IB, which the new measure no longer reads. The third attempt went at the start-up circuit instead.

## Third attempt

Every row below is `signoff sim signoff/rto_sdm.toml bias_start --corner ss_cold` on the cell with the change shown, in us. The 1 ms ramp reads 0 in every row, because the core starts during the ramp.

| Start-up circuit | 1 us ramp | 10 us ramp | dip | settle_us |
|---|---|---|---|---|
| xmleak l=20, xmk w=32 l=8 (before) | 27.854 | 27.362 | 15.579 | 27.854 |
| xmleak l=5 | 17.639 | 17.131 | 15.580 | 17.639 |
| xmk w=8 l=2 | 18.980 | 18.546 | 14.867 | 18.980 |
| xmleak l=5, xmk w=8 l=2 | 15.495 | 14.904 | 14.868 | 15.495 |
| xmleak l=10, xmk w=8 l=2 | 15.800 | 15.279 | 14.868 | 15.800 |
| xmleak l=10, xmk w=16 l=2 | 18.622 | 18.157 | 14.912 | 18.622 |
| xmleak l=10, xmk w=16 l=2, xcs | 14.241 | 13.871 | 14.909 | 14.909 |
| xmleak l=10, xmk w=8 l=2, xcs (kept) | 6.761 | 4.861 | 14.863 | 14.863 |

A shorter pull-up or a smaller sense device each shortens the wait, but neither alone reaches 20 us. The pair with xmleak l=5 fails at ff_hot. There the pull-up outruns xmk, s rests at about 0.47 V, xms stays half on and IB rests 15 % above its design current, so the bench gives no value (`--corner ff_hot`, "final current 1.426e-06 not within 10% of 1.24e-06"). With l=10, xmk holds s at 25 mV at ff_hot.

The kept cell adds xcs, a 0.1 pF MIM capacitor from vdd to s, so s rises with a fast supply ramp and the kick comes as soon as the supply is up. With the short xmk, s is light and falls quickly once a nears its level. In the probe a then peaks 20 mV above its final value (38 mV before), and IB is within 3 % about 2 us after the kick. A fast supply step in operation also couples into s through xcs, while xmk holds s near ground. We have not simulated that case.

## Results

`signoff sim signoff/rto_sdm.toml bias_start --corner CORNER`, in us:

| Corner | 1 us ramp | 10 us ramp | dip | settle_us | before |
|---|---|---|---|---|---|
| tt | 8.582 | 1.475 | 9.991 | 9.991 | 13.161 |
| ss_cold | 6.761 | 4.861 | 14.863 | 14.863 | 27.854 |
| ff_hot | 8.140 | 0.116 | 7.023 | 8.140 | 9.877 |
| ss_cold at 1.1 V (`--at vdd=1.1`) | 9.943 | 7.977 | 9.575 | 9.943 | |
| ff_hot at 0.9 V (`--at vdd=0.9`) | 6.282 | 7.412 | 7.085 | 7.412 | |

The resting currents did not move (ib_ua 0.9797, 0.8037 and 1.2511 at tt, ss_cold and ff_hot). The cell draws 11 nA more at tt and 52 nA more at ff_hot (cell_ua 3.2122 and 4.1688), from the shorter pull-up. `signoff sim signoff/rto_sdm.toml supply --corner tt` reads total_ua = 32.884 against 32.861 before. `signoff sim signoff/rto_sdm.toml ota1_loop --corner tt` reads pm_deg 65.956, ugb_mhz 6.994 and cm_pm_deg 103.09, the same as before.

The dip is now the worst case at ss_cold. In the probe, node a only falls from 0.398 to 0.30 V during the 20 us at 0.3 V, and s rises to no more than 0.41 V when the supply returns, so the kick hardly acts. The core recovers by itself from about 35 % below its final current. The remaining 15 us is the slow mode of the core, set by the gate capacitance on a. Shrinking M1, M2 and their mirrors would shorten it, but it would also move n and the design current fit, so it was not tried.
