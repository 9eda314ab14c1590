# dac_isi pattern and the integrator's range

The first dac_isi bench fed the comparator the bits 1 0 0 0 1 1. Their mean is zero, but the three
zeros in a row carry the first integrator two steps away from where it starts, and one step the
other way, so every swing lay on one side of vcm. With the planted NRZ fault the DAC drives its
resistors for the whole period, and each step doubles. Once ota1_core was drawn and its body bias
raised, the fault run at ff_hot took v1p to 0.097 V, inside the 0.1 V that the post counts as a
rail. The post then gave no value, and signoff counted the fault as not caught, because a run with
no value is no catch.

The pattern is now 1 0 0 1 1 0. It still holds all four pairs (a 1 after a 0 or a 1, a 0 after a 1
or a 0) and has a zero mean, but the integrator never moves more than one step from its start, so
the swing of a DAC with twice the area still fits the output range at every corner. The railed
check in the post is unchanged.

| dac_isi (extracted ota1_core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| isi_pct, clean | 0.0087 | 0.0004 | 0.0105 |
| isi_pct, NRZ fault | 0.596 | 6.43 | 1.38 |

Runs: the clean figures and the fault from `signoff run -j 3 signoff/rto_sdm.toml --only faults`,
which runs the clean rows first and then the planted fault at every corner.
