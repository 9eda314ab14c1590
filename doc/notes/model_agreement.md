# Model against transistors

The model (`model/loop.py`) is a time-domain simulation of the loop's own equations, with
its parameters from block runs at the same corner (`model/blocks.py`). Its DAC drives Rd
from an effective reference to the model's own summing node while phi is high, and that
reference is fitted so that the model's pulse area after each previous bit matches the
transistors' at zero input. What the fit cannot absorb stays in the equations: the
summing-node excursion acting on Rin and the T network, the bench's 1 kOhm source, and
the T network's DC path.

## The gap to the pulse-area full scale

At tt the pulse area gives a full scale of 0.4990 V, so a +0.25 FS input should give a
mean of 0.2505. The transistors give 0.2477, 1.1 % lower. `python3 -m model.terms` on the
block figures of the tt model run `signoff sim -j 1 --out build/main_model2
signoff/rto_sdm.toml model --corner tt` on commit 64dfe1b (Rd2 775k, the level shifter loading
the comparator) takes the terms out one at a time:

| Term | Share of the mean, % FS |
|---|---|
| summing-node excursion (ota1 and ota2 finite gain and bandwidth) | -0.174 |
| 1 kOhm source in series with Rin | -0.068 |
| T network's DC path | -0.031 |
| left over | +0.005 |
| model mean against the pulse-area prediction | 0.2478 against 0.2505 (-1.07 %) |

The settled summing-node step during a pulse is 8.4 mV differential in the transistor
pulse run at tt, the same as I/(C1 2 pi GBW) with ota1's fitted bandwidth. Halving the
bandwidth doubles the excursion term in the unit tests.

## Agreement

The `agreement` bench runs the sdm_dc deck itself, the block runs, and the model on the same
input (+0.25 FS through 1 kOhm), run length (384 cycles) and window (triangle on the last 256).
The figures below are from CI (`bash .ci/run` on a clean clone of commit 3d325d8), with Rd2 at
775k, the level shifter in sdm and the decimator's RTL in the deck. Single runs before those
changes (`signoff sim -j 1 --out build/DIR signoff/rto_sdm.toml agreement --corner CORNER`)
gave the same three means.

| Corner | Transistors | Model | delta_pct_fs |
|---|---|---|---|
| tt | 0.24774 | 0.24780 | 0.006 |
| ss_cold | 0.24976 | 0.24969 | 0.006 |
| ff_hot | 0.24774 | 0.24792 | 0.018 |

The row allows 0.5 % FS. The plan's review puts the 256-cycle window's own scatter in an
ideal loop at about 0.01 % FS, so these figures are at the floor of what one window can show.

## What the model leaves out

The OTAs are single poles with hard output limits. Their gain does not compress before
the limits, which lie 20 to 40 mV from the rails. Noise is a white sequence at each OTA's
mean .noise density over 20 Hz to 10 kHz (flicker included) and at each resistor's
thermal density. It is an estimate, because ngspice has no periodic noise analysis.
