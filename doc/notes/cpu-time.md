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

## Where the time goes

ngspice's own counts do not depend on the machine, so every run below prints them with `rusage
all` after `run` in `sdm_dc` (commit e59a75b and later, and added by hand to the deck of commit
33f2603 for its timings here). The first pair ran side by side on commit 33f2603, with
`signoff sim -j 1 --out DIR signoff/rto_sdm.toml sdm_dc --corner tt --at cycles=40`, once with
`--schematic`:

| 40 cycles at tt, 2 ns step, reltol 1e-4 | Schematic | ota1_core, rto_dac, level shifter extracted |
|---|---|---|
| accepted time points | 28,381 | 27,870 |
| rejected time points | 5,405 | 5,265 |
| Newton iterations | 101,114 | 98,115 |
| analysis, s | 43.5 | 65.0 |
| device loading, s (share) | 28.9 (66 %) | 39.0 (60 %) |
| matrix factoring, s (share) | 7.3 (17 %) | 14.2 (22 %) |

The extraction leaves the number of steps alone and makes each iteration dearer: ota1_core's 176
resistor segments and 747 capacitors grow the matrix, and its 56 fingers the loading. Note that
ngspice lowers trtol from 7 to 1 whenever a circuit holds XSPICE devices (its log says so), and
it did so even with `.options trtol=7` in the deck, so the bridges and d_cosim cost steps that no
deck option gives back.

## Step and tolerance

The block benches need reltol 1e-4. With 1e-3 in the modulator's [spice] options, `dac_isi` at tt
gave 0.00903 % and 0.02257 % of ISI and 0.50041 V of full scale, against 0.010 %, 0.019 % and
0.4999 V with 1e-4 (CI on commit 3926cd2), and `bias_start`, `supply` and `power_down` moved in
their last printed digit too. So the header keeps 1e-4, and `sdm_dc` sets its own reltol of 1e-3
after it, with a maximum step of 10 ns instead of 2 ns. The option listing of a run on commit
e59a75b showed that ngspice used 0.001, and the 40-cycle counts equal those of a run with 1e-3 in the header.
`agreement` runs the `sdm_dc` deck itself, so it takes the same settings.

On the 40-cycle run at tt the two changes together gave the same 40 bits as the unchanged deck,
with v1 within 1.65 mV and v2 within 1.24 mV, in 8,805 accepted time points and 37,923 iterations.
The 384-cycle run at every corner (`signoff sim -j 3 signoff/rto_sdm.toml sdm_dc --corner
tt,ss_cold,ff_hot` with both changes, ota1_core, rto_dac and the level shifter extracted) and the
`agreement` bench gave these figures against CI on commit 3926cd2:

| % FS | tt | ss_cold | ff_hot |
|---|---|---|---|
| weighted mean error, 2 ns and 1e-4 | 0.269 | 0.305 | 0.317 |
| weighted mean error, 10 ns and 1e-3 | 0.2686 | 0.2808 | 0.2930 |
| last word error, 2 ns and 1e-4 | 0.265 | 0.299 | 0.309 |
| last word error, 10 ns and 1e-3 | 0.2655 | 0.2708 | 0.3036 |
| model against transistors, 2 ns and 1e-4 | 0.0000 | 0.0244 | 0.0000 |
| model against transistors, 10 ns and 1e-3 | 0 | 0 | 0 |

Every figure stays within 0.05 % FS. The `agreement` bench composes the same deck in another
order and its own transistor means came out 0.012 and 0.024 % FS apart from `sdm_dc`'s at ss_cold
and ff_hot, which is the spread that the looser tolerance leaves between two equal netlists.

## Other levers

Each was timed on the 40-cycle run at tt side by side with the run it changes.

| Lever | Before | After |
|---|---|---|
| ota1_core's sense, output-sense and body resistors as snakes (design note on the snakes), commit e59a75b against 17331af | 25.7 s, 8,805 points, 916 wiring capacitors and 186 resistors in the cells | 19.9 s, 8,737 points, 335 and 19 |
| `sdm_dc` saving every node instead of its nine vectors, commit 17331af | 22.2 s | 22.6 s |

The decks of the whole circuit already save only what their posts read, so saving is not where
the time goes. The bias and both integrators pass the post's own settling tests from the fifth to
the seventh cycle at every corner, far ahead of the window at cycle 128. The window stays there,
because the start-up row allows the bias 50 µs, and moving it would move every figure of the run
by more than 0.05 % FS.

## Each drawn cell

Every pair ran side by side, the commit before the cell's layout key against the one with it,
with the command above.

| Cell | Before | After | Change |
|---|---|---|---|
| ota1_core as snakes (e59a75b, 17331af) | 25.7 s | 19.9 s | -23 % |
| bias (17331af, b6db8fc with its key) | 20.9 s | 25.0 s | +20 % |
| comparator (d896cfe, 12a8d60 with its key) | 27.7 s | 27.5 s | none |
| ota2_core (e1bbd5d, 94201e2) | 26.7 s | 30.5 s | +14 % |

The times of one cell's pair differ from the next pair's because other simulations ran beside
them. The bias brings 68 transistor fingers in place of 29 devices, because its array units are
four fingers of 16 µm each (design note on the bias layout), and ota2_core 47 fingers
and 170 capacitors in place of 19 devices. The comparator's extraction took fewer time steps and cost nothing.

## Against commit 33f2603

With all six active cells extracted, the whole-circuit run was timed side by side with commit
33f2603 on one machine, both with `signoff sim -j 1 --out build/final384 signoff/rto_sdm.toml
sdm_dc --corner tt` (and `--at cycles=40 --out build/final40` for the short pair), on commit
428d230 and with nothing else running.

| Run at tt | 33f2603 | 428d230 | Ratio |
|---|---|---|---|
| 384 cycles, wall time | 11 min 50 s | 4 min 56 s | 0.42 |
| 384 cycles, analysis | 704 s | 290 s | 0.41 |
| 384 cycles, accepted time points / iterations | 264,493 / 931,683 | 80,252 / 329,431 | |
| 40 cycles, wall time | 75.8 s | 34.3 s | 0.45 |
| 40 cycles, analysis | 71.9 s | 28.7 s | 0.40 |
| weighted mean error, % FS | 0.2686 | 0.2747 | |
| last word error, % FS | 0.2647 | 0.2708 | |

The newer run finished first, so the older one ran alone for its last seven minutes and the
ratios lean in its favour.

## In CI

`bash .ci/run` on a clean clone of commit c5f216d (empty HOME, 8 cores) took 11 min 40 s in all,
against 17 min 58 s on commit 3926cd2. From its run folders' file times, the longest benches
took:

| Bench | Longest corner in CI | Its `minutes` |
|---|---|---|
| `sdm_dc` | 5 min 14 s (ss_cold) | 25 |
| `agreement` | 4 min 49 s (ss_cold) | 40 |
| `supply` | 2 min 6 s | 25 |
| `decimator_flow` | 2 min | 30 |
| `bias_start` | 1 min 22 s | 30 (signoff's default) |

Every other bench took under a minute a corner, against signoff's default of 30 minutes, and the
model bench's `minutes` of 10. Each limit is at least three times its bench's time here.

The same CI on a clean clone of commit 76e3679, whose layout scripts draw the same GDS, took
12 min 57 s, with `sdm_dc` at 5 min 36 s, 6 min 9 s and 5 min 21 s at tt, ss_cold and ff_hot and
every figure as on c5f216d.

## The networks as leaf cells and the 22-bit decimator

Splitting the integrators into amplifiers and network cells changes the hierarchy only, and the
decimator that `sdm_dc` runs through d_cosim widened from 19 to 22 bits, with the ratio strap
tied to vss at its bridge. The 40-cycle run at tt
(`signoff sim -j 1 --out build/t40 signoff/rto_sdm.toml sdm_dc --corner tt --at cycles=40`) ran
on commit a5917cd and on commit 0d5a83d side by side on one machine:

| Commit | Accepted time points | Newton iterations | Analysis time |
|---|---|---|---|
| a5917cd | 8,452 | 34,895 | 28.9 s |
| 0d5a83d | 8,452 | 34,895 | 28.6 s |

The counts are the same, so neither change costs run time.

## After the comparator's repair for large inputs

The 40-cycle run at tt on commit e77d16c's drawing took 97.2 s (85.6 s of analysis, 8,631
accepted time points, 36,084 iterations) against 98.0 s (87.1 s, 8,452, 34,895) on commit
b188cff, side by side with three other simulations running. `bash .ci/run` on a clean clone of
commit 9e4a9e1 took 30 min 07 s, beside two single-thread runs outside it (`make overload` and
`make slow-ramp`). From its run folders' file times `sdm_dc` took 15 min 41 s at ss_cold, so its
`minutes` went from 25 to 50. `agreement` took 12 min 21 s (40), `supply` 6 min 18 s (25),
`full_scale` 5 min 38 s (25), `decimator_flow` 4 min 51 s (30), `bias_start` 3 min 36 s (30) and
`model` 1 min 29 s (10).

The same script on a clean clone of commit 2a028fe, with HOME empty, PATH holding only the system
folders and nothing else running, took 31 min 09 s. Its longest corners were `sdm_dc` 15 min 08 s
(50), `agreement` 12 min 28 s (40), `supply` 7 min 56 s (25), `decimator_flow` 4 min 52 s (30),
`full_scale` 4 min 25 s (25), `bias_start` 3 min 25 s (30) and `model` 1 min 30 s (10), each
within a third of its `minutes`.
