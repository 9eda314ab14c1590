# IB against supply at ss_cold

IB follows the supply at about 1.7 % per 0.1 V at ss_cold (0.804 uA at 0.9 V, 0.832 uA at 1.1 V). About 1.2 % per 0.1 V comes from the core itself (the drop across R moves from 57.1 to 58.5 mV), through the drain voltages of xmp1 and of the M2 units, which both follow vdd. The rest is the vbn output pair xmp3a/b, which has only 0.23 V across it at 0.9 V. Because n is fitted at tt (1.0 V), ss_cold at 0.9 V sits at -1.99 % of its design current and ff_hot at 1.1 V at +0.90 %. The start-up measure used to judge IB against a 2 % band around the design current, which ss_cold only just met, and read 29.3 us there. It now takes IB against its own final value and keeps the design current only as a 10 % guard, so this offset no longer enters the start-up time (see Bias start-up delay at ss_cold, under Measure).

Two attempts to reduce the pull, both at ss_cold with a DC sweep of vdd from 0.85 to 1.15 V:

| Change | IB at 0.9 / 1.1 V (uA) |
|---|---|
| core and output pfets w=32 l=8 (as committed) | 0.8037 / 0.8320 |
| pfets w=32 l=16 | 0.8003 / 0.8281 |
| pfets w=64 l=8 | 0.8065 / 0.8363 |

Longer or wider pfets do not help, so the pull is mostly in the nfet side of the core. An earlier sweep with the plain ngspice model library had shown nfet l=8 (against l=2 and 4) as the main gain. Not tried: a cascode on M2 (there is little room, since g is only 0.26 V above ground at ss_cold) or a low-voltage cascode on xmp1 with its gate on g. They would only matter for the DC accuracy of IB now.
