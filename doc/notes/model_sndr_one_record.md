# The model's SNDR at tt after the port measurement

When the passives run moved from instance lengths to the networks' ports, the model bench at tt
went from 73.05 dB (CI on commit a5917cd) to 71.67 dB (commit 61a5478, `signoff sim -j 1 --out
build/model-tt signoff/rto_sdm.toml model --corner tt`), while ss_cold and ff_hot kept 71.01 and
71.32 dB exactly, and SQNR and the noise estimate did not move at any corner. Every block figure
at tt is the same to the printed digit except three. The T network's arm reads 998,447 Ω against
998,443 Ω and its shunt 42,930.3 Ω against 42,930 Ω, because both are now solved from two
six-digit port figures. C1 reads 7.80250 pF against 7.80252 pF, because the earlier run printed
one plate to six digits and multiplied it by four.

## Cause

The SNDR row is one 65,536-cycle record with noise seed 1, and that record flips between two
outcomes at a sharp step in C1, most likely one marginal comparator decision. Feeding CI's own tt figures to the model with only C1 changed
shows it. Every C1 from 5 ppm below 7.80250 pF up to 7.80250 pF gives 71.67 dB with a peak v1 of
0.3103 V, and every C1 from 7.802508 pF (1 ppm above) up to 5 ppm above gives 73.05 dB with
0.3150 V. Moving the arm by 4 ppm alone changes nothing. SNDR and peak are the same to every printed
digit on each side of the step, so the record does not drift with C1 but jumps.

Over ten seeds the two sets of figures agree (`python3` on each run's `figures.json` with
`model.bench.sndr_run`, seeds 1 to 10):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | Mean |
|---|---|---|---|---|---|---|---|---|---|---|---|
| instance lengths (a5917cd), dB | 73.05 | 73.03 | 72.76 | 72.66 | 72.99 | 72.07 | 72.86 | 72.64 | 72.50 | 72.87 | 72.74 |
| ports (61a5478), dB | 71.67 | 73.03 | 72.85 | 72.66 | 72.99 | 72.07 | 72.86 | 73.25 | 72.50 | 72.87 | 72.68 |

## Fix

None in the circuit or the measurement. The port figures are the networks' values to within
5 ppm, and the 1.4 dB step at seed 1 is the scatter of one record, which a change of a few ppm
in any loop value can bring out. The row stays 3.7 dB above its 68 dB limit at tt, and the
worst corner (ss_cold, 71.01 dB) is unchanged.
