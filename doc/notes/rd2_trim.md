# Rd2 from the model

Rd2 sets the second DAC's weight against the first (k2/k1), and with it where the
loop's noise-transfer zeros and its stability margin sit. The plan put it at 730k, the
middle of the RC spread from behavioural runs. We now set it from the model with the
block runs of each corner.

## Run

`make rd2-trim` at this state of the design (ota1_core extracted, Rd2 730k in the
netlist): the model bench at tt, ss_cold and ff_hot, then `python3 -m model.trim`
sweeps Rd2 on each corner's block figures. A changed Rd2 keeps the fitted effective
references, so the second DAC's current scales as 1/Rd2 (its switch resistance is under
1 % of the resistor). The score is the mean SNDR at -6 dBFS of three seeds, 65,536
cycles each, because one seed alone scatters by about 0.5 dB.

| Rd2 (kOhm) | ff_hot | ss_cold | tt | worst |
|---|---|---|---|---|
| 625 | 71.90 | 69.97 | 72.12 | 69.97 |
| 650 | 71.39 | 70.68 | 72.36 | 70.68 |
| 675 | 71.34 | 70.30 | 72.48 | 70.30 |
| 700 | 71.63 | 71.02 | 72.62 | 71.02 |
| 725 | 71.08 | 70.77 | 72.87 | 70.77 |
| 750 | 71.50 | 71.04 | 72.93 | 71.04 |
| 775 | 71.15 | 71.23 | 73.01 | 71.15 |
| 800 | 71.01 | 71.15 | 72.44 | 71.01 |
| 825 | 70.53 | 72.23 | 72.57 | 70.53 |
| 850 | 70.11 | 71.21 | 72.79 | 70.11 |

Small Rd2 (a strong inner path) costs at ss_cold, where RC is high, and large Rd2 costs
at ff_hot. Between 700k and 800k the worst corner moves by less than the seed scatter,
so we took the best worst case, 775k (l = 778.02 um at w = 0.35 um, 775.0k at tt). The
netlist, the dac_isi and ota2_loop benches and the comparator-delay block run take the
new value, and every row was run again with it.
