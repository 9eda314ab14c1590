# Current in power-down

With pd high the bias stops its core and pulls vbn to vss and vbp to vdd, so every OTA current
stops, the DACs keep all four switches open and the comparator rests in reset with q at 0. What
is left is leakage, plus the little that the running clocks cost in the gates that still see
them (the comparator's clock NAND and each DAC's phase inverter). The specification allows 1 uA
from vdd, the references and vdig together, at every corner.

## Bench

`bench/power_down.sp` is the supply deck with pd at vdig from the start and the input at +0.25 FS.
Supplies, references, clk and phi run as in normal operation. The run is 32 clock periods, and
the post averages each pin's current over the last 8 whole periods, from one rising edge of clk to
another. `pd_ua` is the sum of the four magnitudes, and each part is printed with its sign as
drawn from its pin (`vdd_ua`, `vrefp_ua`, `vrefn_ua`, `vdig_ua`), so a current returned into vrefn
reads negative.

There is no value unless, at every sample of that window, g and vbp lie within 50 mV of vdd, a
and vbn within 50 mV of vss, and the shifted bit stays below 10 % of vdig. A running core sits
hundreds of mV from both rails, while 50 mV of gate drive leaves the long lvt core devices far
below a nA. The post prints each node's largest distance from its rail (`g_off_rail_mv` and the
like).

The integrator outputs and the DAC lines float in power-down and drift on leakage, so the vdd
current is still falling slowly when the window opens (at ff_hot by about 1 % a period). The figure
therefore reads a little high, never low.

## Results

`signoff sim -j 1 --out build/pd-power_down-CORNER-a2 signoff/rto_sdm.toml power_down --corner
CORNER` on commit 5ad6557, in uA:

| Corner | vdd | vrefp | vrefn | vdig | pd_ua (limit 1) |
|---|---|---|---|---|---|
| tt | 0.08703 | 0.00030 | 0.00000 | 0.00036 | 0.08769 |
| ss_cold | 0.07362 | 0.00005 | 0.00000 | 0.00001 | 0.07369 |
| ff_hot | 0.48037 | 0.00215 | -0.00004 | 0.01689 | 0.49945 |

Every bias node sat within 0.02 mV of its rail. The first power-down cut gave the same figures
within 0.1 nA, so the changes to the bias restart and to the vcm divider's cut (their design
notes) cost nothing here.

## Where the current goes at ff_hot

Two scratch copies of the deck (not committed, run on commit eb4b64c) split the ff_hot figure. One fed each block of the
modulator from vdd through its own 0 V source. The comparator draws 0.372 uA of the 0.480 uA from
vdd, the integrators 0.042 and 0.038 uA, each DAC 0.012 uA and the bias 0.004 uA. A saved
device current showed that nearly all of the comparator's share, 0.345 uA, is the off-state
leakage of its latch tail xtail2, an lvt pfet (w=4, l=0.35) with vdd across it, because the latch
below it is held low. It leaks the same in normal operation while clk is low. The other copy held
clk and phi at 0 V and read 0.464 uA from vdd, so the running clocks cost 16 nA.

The figure meets the row with a factor of two at ff_hot, so nothing was changed. Should the margin
be needed later, xtail2 is the device to look at, either as a standard-threshold pfet or with a
series device cut by pd. Either would have to be weighed against the comparator's decision time at
ss_cold.

## A dead supply passed the first post

The first post judged g and vbp against v(vdd) itself and the bit against v(vdig), so a run
whose vdd or vdig never came up would have put every node at a rail, drawn nothing and printed
a pd_ua near zero. Reading the post again found this; no run had shown it. The post now gives
no value unless vdd and vdig stay within 2 % of the corner's levels over the window, and it
fails when the corner's vdig is not in its environment. A unit test feeds an unpowered
waveform and one with vdig sagging by 10 %, and both give no value. `signoff sim -j 1
signoff/rto_sdm.toml power_down --corner tt` on commit 73aaaf8 still gives pd_ua = 0.09175.
