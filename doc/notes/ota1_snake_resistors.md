# ota1_core's long resistors as snakes

ota1_core's sense (xrs1p, xrs1n), output-sense (xro1p, xro1n) and body (xrb) resistors set no
ratio that matters, and they were drawn as chains of 48, 32 and 12 straight segments of 61.74 µm.
Each segment is a device of its own in the extraction, with its own contact head and its two
parasitic capacitors, so those five resistors brought 172 resistors and 167 inner nodes into every run that
holds ota1_core, and their straps most of the extraction's 747 wiring capacitors. They are now single snake
devices of the generator, drawn by the shared `snake` primitive with both ends at the top, so the
channel above them is unchanged. The two of a pair stand side by side with their shared net's ends
in the middle. The Miller resistors keep their two interleaved segments.

A snake extracts as one device whose l is N·F - 4.29 + 0.13·N µm for N fingers of F µm, and it
has one contact head where the chain had one for each segment. Each snake is therefore as long as its
chain plus one head's worth of length (0.72 µm at tt) for every joint, so that the value at tt
stays the chain's.

| Resistor | Chain | Snake | Extracted l, µm |
|---|---|---|---|
| xrs1p, xrs1n | 48 × 61.74 µm | 48 × 62.40 µm | 2997.15 |
| xro1p, xro1n | 32 × 61.74 µm | 32 × 62.44 µm | 1997.95 |
| xrb | 12 × 61.74 µm | 12 × 62.63 µm | 748.83 |

The first draft had xrs1's fingers at 62.405 µm, which put its ends' contacts 2.5 nm off the
5 nm grid. Magic then wrote the metal1 and li of those contacts but no mcon cut, and LVS found both
resistors open at their ends. Finger lengths whose half lies on the grid fixed it, and the
primitive's comment says so.

The extraction fell from 1,325 fF of wiring in 747 capacitors to 1,131 fF in 166, and the cell from
34,787 to 34,522 µm². `signoff run -j 3 signoff/ota1.toml` on commit 17331af ends SIGNOFF PASS.
The loop figures move because a single device puts half of its body capacitance at each end,
where the chain spread it along its length. That loads d1p and d1n more than the drawn resistor
does, so the phase margin falls by about 2.5 degrees, which is pessimistic.

| ota1_loop, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg, chains (CI on commit 3926cd2) | 66.2 | 72.0 | 62.8 |
| pm_deg, snakes | 63.5 | 69.5 | 60.5 |
| ugb_mhz, chains | 6.60 | 4.96 | 7.53 |
| ugb_mhz, snakes | 6.71 | 5.03 | 7.68 |
| cm_pm_deg, chains | 98.6 | 81.5 | 101.1 |
| cm_pm_deg, snakes | 106.6 | 90.8 | 105.2 |

The snake figures come from `signoff sim -j 3 signoff/rto_sdm.toml ota1_loop --corner
tt,ss_cold,ff_hot` on the work tree of commit 17331af (bias still a schematic), and the passive
crossing row of ota1's configuration gives 67.4 degrees there. The run-time gain is in the design
note on CPU time.
