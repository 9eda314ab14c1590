# Crossing corners

Each block's shortest bench was run once outside CI at the two crossings of the specification's
ranges, with `signoff sim ... --corner ss_cold --at vdd=1.1` (slow devices, 0 C, 1.1 V) and
`--corner ff_hot --at vdd=0.9` (fast devices, 70 C, 0.9 V). Every figure held.

| Bench | ss at 1.1 V, 0 C | ff at 0.9 V, 70 C |
|---|---|---|
| `bias_start`, settle_us | 9.943 (IB +1.47 % against design) | 7.412 (IB -1.52 %) |
| `ota1_loop`, pm_deg / ugb_mhz / cm_pm_deg | 71.5 / 5.50 / 79.2 | 62.6 / 7.87 / 104.7 |
| `ota2_loop`, pm_deg / ugb_mhz / cm_pm_deg | 76.2 / 4.25 / 92.9 | 67.6 / 6.55 / 102.3 |
| `dac_isi`, isi_pct / isi0_pct | 0.0006 / 0.007 | 0.044 / 0.052 |

The `bias_start` row was run again with the start-up change described in Bias start-up delay at ss_cold.

The third crossing, passives against transistors (resistors and capacitors high with fast devices,
and low with slow devices), has not been run. It stays on the pending list.
