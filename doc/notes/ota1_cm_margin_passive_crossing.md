# ota1 common-mode margin at the passive crossing

The passive crossing puts slow devices at 0.9 V and 0 C against low resistors and capacitors
(corner ss_cold_rc_low). There the bias runs at 1.11 µA a unit against 0.82 µA at ss_cold, because
its current follows the core resistor. Every gate-source voltage rises with it, while the lvt pairs
still sit at 0.45 V of input common mode. The tails of both pairs were pushed into triode: xmt had
55 mV across it (vdsat 98 mV) and the CMFB tail xm5t only 25 mV. ota1 drew 0.77 of its design
current, and its common-mode loops lost their phase margin.

| ota1_loop at ss_cold_rc_low, first drawn cut | schematic | extracted |
|---|---|---|
| cm_pm_deg | 45.7 | 30.9 |
| supply_ratio | 0.77 | 0.77 |

The extraction costs about 15 degrees there. Removing the wiring capacitance of single nodes from
the extracted netlist gave back at most 5 degrees (ocm and cmin), 3 degrees (c1 and ncm) and less
elsewhere, so no single wire is to blame and the cure had to be in the operating point.

## Fix

We tried each lever on the schematic at the crossing first, then checked every corner:

| Change | cm_pm_deg at the crossing (schematic) | Note |
|---|---|---|
| none | 45.3 | |
| CMFB pair xm5a/b w=8 to 16 | 55.0 | ctail rises by 15 mV |
| CMFB pair w=32 | 48.3 | the CMFB input pole moves down |
| input pair w=120 to 240 | 62.6 | differential margin falls to 56 degrees |
| body resistor xrb 500k to 750k | 71.7 | |
| xrb 750k and CMFB pair w=16 | 70.6 | |

The body resistor is the strong lever, because more forward body bias lowers both pairs' threshold
and gives the tails their drain voltage back. Its limit is the forward bias of the source junctions,
which the plan keeps below 0.3 V. The body voltage is PTAT, but the pairs' sources rise with
temperature as well. With 750k the pair's junction sees at most 0.23 V (ff_hot) and the CMFB pair's
0.29 V, which the wider CMFB pair brings down to 0.26 V. We kept both: xrb is 750k (twelve
segments) and xm5a/b are w=16.

| ota1_loop, extracted, after the fix | tt | ss_cold | ff_hot | ff, RC high | ss, RC low |
|---|---|---|---|---|---|
| pm_deg | 66.1 | 72.0 | 62.8 | 67.6 | 66.1 |
| ugb_mhz | 6.61 | 4.97 | 7.54 | 5.70 | 6.15 |
| cm_pm_deg | 98.6 | 81.4 | 101.1 | 108.8 | 58.0 |
| supply_ratio | 1.02 | 0.97 | 1.01 | 1.02 | 0.90 |

Runs: `make layout`, then `signoff sim -j 1 build/cross.toml ota1_loop --corner CORNER`, where
build/cross.toml is written by `make crossings`. The case stays as a row of the project's own
configuration: signoff/ota1.toml holds the corner ss_cold_rc_low and the row
ota1_cm_phase_margin_crossing (at least 45 degrees, extracted). ota1 draws about 1 µA more at tt.
