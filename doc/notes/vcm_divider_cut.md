# vcm divider cut at ss_cold

The vcm divider (two 1.5 Mohm res_high_po from vrefp to vrefn) is cut in power-down by an nfet,
xcmcut, between its lower end and vrefn, with its gate on pdb. The first power-down cut used a
minimum standard-threshold nfet (w=0.42, l=0.15) on the grounds that its few kohm would be
nothing beside 1.5 Mohm.

That holds at tt but not at ss_cold. There the gate sees 0.8 V above a source at vrefn (0.1 V),
with 0.1 V of body bias, against a threshold near 0.7 V at 0 C. The device sat in weak inversion
at about 260 kohm, and vcm rose to 0.478 V. `make power-up` on commit eb4b64c showed it first: at
ss_cold the post refused its value with "not settled when the window opens: vcm 0.4783 V",
because the whole-circuit benches require vcm within 10 mV of (vrefp + vrefn)/2. sdm_dc at
ss_cold carries the same check, so it would have refused too. `signoff sim -j 1 --out
build/pd-bias_start-ss_cold-a1 signoff/rto_sdm.toml bias_start --corner ss_cold` on the same
commit gives `vcm_v = 0.4783`.

xcmcut is now an lvt nfet of w=1, l=0.15. The same bias_start runs with `--out
build/pd-bias_start-CORNER-a2` on commit 5ad6557:

| Corner | vcm before, V | vcm after, V | vrefp current after, uA |
|---|---|---|---|
| tt | 0.4515 | 0.4503 | 0.2335 |
| ss_cold | 0.4783 | 0.4510 | 0.2143 |
| ff_hot | 0.4507 | 0.4502 | 0.2586 |

The settling times did not move by more than 0.03 us. In power-down the lvt device sees -0.1 V
from gate to source and about 0.7 V across it, and the power_down figures moved by less than 0.1 nA
at every corner (`signoff sim -j 1 --out build/pd-power_down-CORNER-a2 signoff/rto_sdm.toml
power_down --corner CORNER`, `pd_ua` 0.08769, 0.07369 and 0.49945 at tt, ss_cold and ff_hot).

The same offset stopped `make input-cm` (sdm_dc at ss_cold with the input common mode at 0.40 V)
on commit 6906ae4, whose post found vcm 0.4783 V when the window opened. The loop benches still
gave their figures there, because they judge the outputs against vcm itself. That run was made
again on the fixed divider (design note on the input common-mode range).
