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

## With ota1_core extracted

The extraction brings 56 transistor fingers, 176 resistor segments (each the kit's subcircuit with
its own head resistance and two parasitic capacitors) and 739 wiring capacitors in place of the 27
transistors and 14 resistors of the schematic. The number of time steps stays the same (20,509
against 20,401 rows in a 40-cycle run), so the cost is in each step.

| Run | Command | Wall time |
|---|---|---|
| 40 cycles, tt, schematic | `signoff sim -j 1 signoff/rto_sdm.toml sdm_dc --corner tt --at cycles=40 --schematic` | 30.4 s |
| 40 cycles, tt, ota1_core extracted | the same without `--schematic` | 50.7 s |
| 384 cycles, tt / ss_cold / ff_hot, extracted | `signoff run -j 3 signoff/rto_sdm.toml --only faults` (its clean run), beside three other simulations | 11 min 09 s / 9 min 37 s / 10 min 09 s |

The two 40-cycle runs ran side by side. The long runs are over the 7 minutes that the plan allows
a whole-circuit run, which stands on the pending list. CI still fits its 30 minutes, because the
three corners run in parallel. Fewer and longer resistor segments in ota1_core would cut the node
count, and have not been tried.

## With the level shifter extracted

The level shifter's extraction keeps its six transistors and adds 19 wiring capacitors and no
resistors, in place of the schematic without its former wire estimates. The run takes slightly
fewer time steps (28,068 against 28,379 rows in a 40-cycle run). We timed the 40-cycle run at tt
before and after the level shifter's layout key in `signoff/rto_sdm.toml`, each pair back to back,
with `time signoff sim -j 1 --out build/shifter-time-before signoff/rto_sdm.toml sdm_dc --corner tt
--at cycles=40` (and the same into build/shifter-time-after). Commit 1b8d1a0 has no key, and the
other schematic runs had it taken out of the named commit's file.

| Commit | Level shifter on its schematic | Level shifter extracted | Other simulations running |
|---|---|---|---|
| 1b8d1a0 and 33ef543, first pair | 81.7 s | 70.4 s | four at the start, seven at the end (load average 6 to 9.3) |
| 33ef543, second pair | 70.6 s | 66.4 s | not counted (load average 6.2 to 9.6) |
| 68b36e3 | 67.4 s | 67.0 s | two at the start, none at the later checks (load average 2.3 to 5) |

The spread between the pairs is the machine's load, and the last pair, on a nearly idle machine,
differs by 0.4 s. The extracted shifter costs no measurable run time.

## With rto_dac extracted

The drawn DAC brings 32 transistor fingers and 114 wiring capacitors in place of the schematic's
28 transistors and 10 wire estimates, and the whole circuit holds two of them.

| Run | Command | Wall time |
|---|---|---|
| 40 cycles, tt, rto_dac schematic (commit f33166b) | `signoff sim -j 1 --out build/dac-time-before signoff/rto_sdm.toml sdm_dc --corner tt --at cycles=40` | 63.1 s |
| 40 cycles, tt, rto_dac extracted (commit 0c2f00e) | the same with `--out build/dac-time-after` | 69.6 s |
| 384 cycles, tt, rto_dac extracted (commit 0c2f00e) | `signoff sim -j 1 --out build/dac-time-full signoff/rto_sdm.toml sdm_dc --corner tt` | 11 min 40 s |

The first 40-cycle run started alone and had three other single-thread simulations beside it for
its last 20 s or so. The second one and the long run had three others beside them almost
throughout, with one short gap of about three minutes. So the 6.5 s between the two short runs
is an upper bound on the DAC's cost. The long run stays inside the 15 minutes allowed a corner
and gave a weighted mean of 0.24841 (error 0.159 % FS, 173 toggles) and the same error for the
last full decimated word.

## All three drawn cells in CI

`bash .ci/run` on a clean clone of commit a8260c6 (empty HOME, 8 cores) took 16 min 48 s in all,
the unit tests and every configuration included. signoff ran the benches side by side, so the
three 384-cycle `sdm_dc` runs shared the machine with up to five other simulations. Each took
12 min 31 s at tt, 12 min 44 s at ss_cold and 11 min 17 s at ff_hot (from its deck's and its
post's file times), inside the 15 minutes a corner that the drawn cells may cost. No cell had to
stay schematic for run time.

The same CI on a clean clone of commit 3926cd2 (after the review mends, figures unchanged) took
17 min 58 s. Its `sdm_dc` runs took 13 min 18 s at tt, 13 min 38 s at ss_cold and 12 min 11 s at
ff_hot, again side by side with the other benches.
