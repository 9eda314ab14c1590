# CPU time of the whole-circuit run

The whole-circuit run (`sdm_dc`) simulates every block as transistors for 384 clock periods from a
supply ramp, at a maximum step of 2 ns on one ngspice thread. Before the first long run we timed a
20-cycle run at ss_cold, the corner where the devices are slowest:

| Run | Command | Wall time |
|---|---|---|
| 20 cycles, ss_cold | `signoff sim signoff/rto_sdm.toml sdm_dc --corner ss_cold --at cycles=20` | 10.7 s |
| 384 cycles, tt | `signoff sim signoff/rto_sdm.toml sdm_dc --corner tt` | 3 min 01 s |
| 384 cycles, ss_cold | `signoff sim signoff/rto_sdm.toml sdm_dc --corner ss_cold` | 2 min 38 s |
| 384 cycles, ff_hot | `signoff sim signoff/rto_sdm.toml sdm_dc --corner ff_hot` | 2 min 38 s |

The 20-cycle run gives no figure (its post needs 384 edges), which is expected. The long runs stay
well inside the 7 minutes allowed for one run. Every run shared the machine with other
single-thread simulations, so these times are not exact to the second. `dac_isi` takes about
10 s a corner and `supply` about 40 s.
