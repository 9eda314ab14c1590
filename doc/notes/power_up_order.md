# Power-up with the references first

The DAC's pfet switches take their sources from vrefp and sit in n-wells tied to vdd. If the
references come up while vdd is still at 0 V, the source junction of every such switch is forward
biased by the full 0.8 V and current flows from vrefp into vdd. The datasheet therefore states
that the references must not rise before vdd (design review, finding R11). We ran this case once,
outside CI, to see how much current flows and whether the modulator starts normally afterwards.

## Bench

`bench/power_up.sp` is the sdm_dc deck with a different start. The references ramp up over 1 µs
from t = 0. The vdd source holds vdd at 0 V until 10 µs and then ramps it over 1 µs. The input
rises with vdd, and the clock phases start once vdd is up. From the first clock edge after that,
the post judges the same 384 cycles, the same settling checks and the same triangular window over
the last 256 cycles as sdm_dc. It gives no figure if vdd rose during the lead or if the clock ran
before vdd was up. The lead currents are means over the last 5 µs before vdd starts to rise.

`make power-up` writes the scratch configuration build/power_up.toml and runs
`signoff sim -j 1 build/power_up.toml power_up --corner tt` and then the same with
`--corner ss_cold`. Each run takes about 5 minutes on one thread. Because the lead current comes
from forward-biased junctions, we also ran the hot corner once with
`signoff sim -j 1 --out build/signoff/power_up_ff_hot build/power_up.toml power_up --corner ff_hot`
after `make power-up` had written the configuration.

## Results

Run with `make power-up` on the final design of this issue, with ota1_core extracted and the bias
after its start-up change.

| Figure (power_up) | tt | ss_cold |
|---|---|---|
| Current drawn from vrefp before vdd rises, µA (`vrefp_lead_ua`) | 65.5 | 18.3 |
| Of that, current into the vdd source, µA (`into_vdd_ua`) | 62.9 | 15.8 |
| Current returned into vrefn, µA (`vrefn_lead_ua`, negative) | 0.23 | 0.21 |
| Highest vrefp current during the lead, µA (`vrefp_peak_ua`) | 65.6 | 19.1 |
| vbn within 0.5 % of its final level, µs after vdd is up (`bias_us`) | 4.4 | 2.2 |
| Every integrator output off the rails, µs after vdd is up (`integrators_us`) | 0.9 | 3.6 |
| Weighted mean at +0.25 FS (`mean`) | 0.24780 | 0.24976 |
| Error, % FS, limit 1 (`error_pct_fs`) | 0.220 | 0.024 |

The window opens 100 µs (128 cycles) after vdd is up, well after the bias and both integrators
have settled. The errors match the normal supply ramp of sdm_dc (0.232 % FS at tt and 0.031 % FS
at ss_cold), so the early references leave no trace on the DC mean once vdd is up. The bias
now starts within a few microseconds of vdd, where the first cut took 8.7 µs at tt and 22.8 µs at
ss_cold, because of its new start-up kick.

One further run at ff_hot, on the first cut (`signoff sim -j 1 --out build/signoff/power_up_ff_hot
build/power_up.toml power_up --corner ff_hot`), drew 314 µA from vrefp before vdd rose, 311 µA of
it into vdd. The lead current flows through the DAC switches' wells, which this issue did not
change.

## What the lead current means

About 60 µA was expected from the review, and tt gives 65.5 µA. Almost all of it, 62.9 µA, leaves
through the switch wells into vdd. The vcm divider returns 0.23 µA into vrefn, and the remaining
2.4 µA reaches ground by other paths. At 0 C the junctions conduct less and the current falls to
18.3 µA. At ff_hot (70 C) it rises to 314 µA, five times the 60 µA that the whole IP may draw.

In this bench the vdd source sinks the current and holds vdd at 0 V. If vdd is left floating
instead, the same current charges vdd towards vrefp less a junction drop, and the circuit runs
partly powered from the reference. That case was not run. The sequencing rule stays in
the datasheet as it is, and the datasheet should give the ff_hot figure beside it, because a
reference source sized for the few µA of normal operation would be overloaded.
