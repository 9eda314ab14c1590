# Power-up order

The DAC's pfet switches take their sources from vrefp and sit in their own n-well on vrefp. In
operation their gates swing between vss and vdd, and vdd is never below vrefp, so they turn fully
off. When vdd is low, because it has not come up yet or because it dips, their gates sit near
0 V and the switches conduct. vrefp then drives each DAC resistor into its summing node, and no
junction is forward biased on the way. The nfet switches to vrefn stay off, because their gates
are near 0 V as well.

The first cut tied these wells to vdd. With the references up 10 us ahead of vdd it drew 65.5 uA
from vrefp at tt, 18.3 uA at ss_cold and 314 uA at ff_hot, almost all of it through the switch
wells into vdd, which is why the datasheet forbade the references to rise before vdd (design
review, findings R11 and D1). This note records the same runs on the wells on vrefp, and a vdd dip
under the references, and gives the rule that follows.

## Benches

`bench/power_up.sp` is the sdm_dc deck with the references ramped over 1 us from t = 0, while
the vdd source holds vdd at 0 V until 10 us and then ramps it over 1 us. vdig and the input
rise with vdd, and the clocks start once vdd is up. The lead currents are means over the last
5 us before vdd rises, and the peaks are the largest values in the lead (no clock runs then).

`bench/power_dip.sp` ramps vdd, vdig and the references together, runs 40 cycles, and then takes
vdd down to 0.3 V over 1 us, holds it there for 20 us and brings it back over 1 us. The references
and vdig stay up, and clk and phi keep running at their full level. The dip currents are means
over the last 10 us at 0.3 V. The peaks are the largest means over one clock period, on a grid
of a quarter period, from the start of the fall until 5 us after vdd is back. We take the peak
that way because the switch gates couple tens of uA into the references for a nanosecond at every
phi edge, which says nothing about the dip.

After vdd is up, both posts judge the same 384 cycles, settling checks and triangular window over
the last 256 as sdm_dc. The window opens 100 us after vdd is back. The posts give no figure if vdd
rose during the lead, if the dip did not reach 0.3 V (within 20 mV), if the clock ran before vdd
was up, or if the bias, vcm or an integrator had not settled when the window opened. They also
print how long after vdd is up vbn takes to stay within 0.5 % of its final level (`bias_us`) and
the integrator outputs to leave the rails for good (`integrators_us`).

`make power-up` writes the scratch configuration build/power_up.toml and runs
`signoff sim -j 1 --out build/power-up build/power_up.toml power_up --corner tt,ss_cold,ff_hot`
and then the same for `power_dip` with `--out build/power-dip`. Each run takes about 8 minutes on
one thread.

## References up before vdd

`make power-up` on commit 5ad6557, with ota1_core extracted:

| Figure (power_up) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Current drawn from vrefp before vdd rises, uA (`vrefp_lead_ua`) | 2.82 | 2.38 | 3.73 |
| Highest vrefp current during the lead, uA (`vrefp_peak_ua`) | 4.54 | 4.64 | 4.97 |
| Current drawn from vrefn before vdd rises, uA (`vrefn_lead_ua`) | 0.0000 | 0.0000 | -0.0001 |
| Highest vrefn current during the lead, uA (`vrefn_peak_ua`) | 0.0017 | 0.0036 | 0.0014 |
| Of the vrefp current, pushed into the vdd source, uA (`into_vdd_ua`) | 0.41 | 0.07 | 1.25 |
| vbn within 0.5 % of its final level, us after vdd is up (`bias_us`) | 4.31 | 3.18 | 4.81 |
| Every integrator output off the rails, us after vdd is up (`integrators_us`) | 1.02 | 2.83 | 0.40 |
| Weighted mean at +0.25 FS (`mean`) | 0.24786 | 0.25146 | 0.24768 |
| Error, % FS, limit 1 (`error_pct_fs`) | 0.214 | 0.147 | 0.232 |

The lead current fell from 65.5 to 2.8 uA at tt and from 314 to 3.7 uA at ff_hot. It no longer
grows with temperature the way a junction current does, because resistors set it. A scratch copy
of the deck that stopped at the end of the lead and fed each block from vdd through its own 0 V
source (not committed, run at tt and ff_hot on the same commit) showed where it goes. Of the
2.82 uA at tt, 2.37 uA (1.18 uA a side) flows through Rd1 and Rin into the input source, which
this bench holds at 0 V during the lead. The second DAC's current lifts the first integrator's
outputs to about 0.5 V through R2, and the remaining 0.45 uA leaves through the two OTAs into vdd
(0.38 uA through ota1). At ff_hot those parts are 2.49 and 1.25 uA (1.00 uA through ota1). The
vcm divider draws nothing, because its cut at the vrefn end is off while vdd is down.

The peak during the lead comes as the references ramp, while they charge the DAC lines and the
summing nodes. Once vdd is up, the bias and the integrators settle within 5 us, and the mean
is within 0.25 % FS of +0.25 FS at every corner, as after a normal supply ramp.

## vdd dipping under the references

`make power-up` on commit 5ad6557, with ota1_core extracted:

| Figure (power_dip) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Current drawn from vrefp at 0.3 V, uA (`vrefp_dip_ua`) | 1.65 | 1.39 | 2.01 |
| Highest one-period vrefp current, uA (`vrefp_peak_ua`) | 2.55 | 1.80 | 3.54 |
| Current drawn from vrefn at 0.3 V, uA (`vrefn_dip_ua`) | -0.0001 | -0.0001 | -0.013 |
| Highest one-period vrefn current, uA (`vrefn_peak_ua`) | 2.26 | 2.10 | 4.21 |
| Current drawn from vdd at 0.3 V, uA (`vdd_dip_ua`, negative into vdd) | -0.65 | -0.50 | -0.35 |
| vbn within 0.5 % of its final level, us after vdd is back (`bias_us`) | 5.55 | 9.29 | 3.69 |
| Every integrator output off the rails, us after vdd is back (`integrators_us`) | 0.15 | 1.35 | 0.00 |
| Weighted mean at +0.25 FS (`mean`) | 0.24780 | 0.25146 | 0.24750 |
| Error, % FS, limit 1 (`error_pct_fs`) | 0.220 | 0.147 | 0.250 |

In normal operation each reference carries about 1.1 uA a period at tt (1.2 uA at ff_hot). During
the dip vrefp carries its highest one-period current while vdd falls (2.5 uA at tt, 3.5 uA at
ff_hot) and then settles at the dip figure above, while vrefn carries almost nothing. vrefn
carries its highest current in the first periods after vdd is back (2.3 uA at tt, 3.8 uA at
ff_hot), while the loop pulls its integrators back. At 0.3 V the modulator draws nothing from
vdd, and some of the vrefp current leaves into it as in the lead. Once vdd is back the bias
restarts within 10 us and the mean is again within 0.26 % FS of +0.25 FS.

## Sequencing rule

The references may come up before vdd, and they may stay up while vdd is off, ramping or dipping.
The modulator needs nothing more of the order in which its supplies and references appear. While
vdd is below its range it draws up to 4 uA from vrefp (5 uA at most while the references ramp,
at ff_hot) and nothing from vrefn. Up to 1.3 uA of that returns through vdd, so the vdd source or
its load must take that current while vdd is off. The rest leaves through the input resistors,
about 1.2 uA a side into a source held at 0 V, so the signal source must accept it. Once vdd is
in range the modulator restarts by itself within 10 us, and a 256-cycle window that opens 128
cycles after vdd is up reads the input within 0.26 % FS.

A vdd left floating while the references are up was not run. The current into vdd would then
charge it, and we do not know to what level.
