# Overload recovery

An input beyond full scale drives a 1-bit loop into saturation. The DAC can only return full
scale, so the first integrator ramps until its OTA runs out of swing, and the second one follows.
Once the input comes back into range, both must leave their rails and the loop must track the
input again. We ran the whole circuit once at ss_cold, outside CI, where the OTAs have the least
swing (0.9 V) and the slowest devices.

## Bench

`bench/overload.sp` is the sdm_dc deck with a different input: +0.25 FS for 48 cycles after the
supply ramp, +1.2 FS (0.6 V differential) for the next 40 cycles, then +0.25 FS again up to 384
cycles. The window is the last 256 cycles as in sdm_dc, so it opens 40 cycles after the overload
ends. The 48 cycles before the overload cover bias start-up at ss_cold (about 37 cycles).

The post finds the overload in the input waveform itself. An integrator counts as railed while
either output is within 0.1 V of ground or vdd, the same bound that sdm_dc uses. The run shows
that both integrators left their rails in this way:

1. Each integrator must reach a rail after the overload begins. Otherwise the run has not
   tested recovery, and the post gives no figure.
2. The last time each one is on a rail must come before the window opens, so neither touches a
   rail at any time in the window.
3. At the window's opening the sdm_dc checks hold (vcm, vbn, outputs off the rails, output common
   modes within 0.1 V of vcm), and the window's bitstream toggles.

The recovery time printed is the last moment on a rail, counted in cycles from the end of the
overload. `make overload` writes the scratch configuration build/overload.toml and runs
`signoff sim -j 1 build/overload.toml overload --corner ss_cold`. With every active cell
extracted and the deck's 2 ns maximum step it took 24 minutes beside CI's simulations, so the
scratch configuration allows 60.

## Results at ss_cold

Run with `make overload` on commit e77d16c, with all six active cells extracted and the comparator
after its repair for large inputs (design note on comparator decisions at large inputs). The
integrator networks are still schematics.

| Figure (overload) | Value |
|---|---|
| Overload length, cycles (`overload_cycles`) | 39.99 |
| Share of ones during the overload (`overload_ones`) | 1.000 |
| First integrator on a rail, cycles after the overload began (`v1_railed_cycles`) | 24.1 |
| Second integrator on a rail, cycles after the overload began (`v2_railed_cycles`) | 16.0 |
| First integrator off its rail for good, cycles after the overload ended (`v1_recovery_cycles`) | 3.3 |
| Second integrator off its rail for good, cycles after the overload ended (`v2_recovery_cycles`) | 14.6 |
| Weighted mean over the last 256 cycles (`mean`) | 0.25293 |
| Error, % FS, limit 1 (`error_pct_fs`) | 0.293 |

Both integrators saturated and both recovered well before the window opened. The second
integrator takes longer, which we expect, because it goes on integrating the first one's output
while that is still far from vcm. The mean is within 1 % FS of +0.25 FS again, and within
0.02 % FS of the plain ss_cold run of sdm_dc in CI on commit 2a028fe (0.281 % FS), so the overload leaves no
trace on the DC mean 40 cycles later.

This run was first made while the comparator was still a schematic, with ota1_core the only
drawn cell (recovery after 3.2 and 13.6 cycles, 0.024 % FS), and it was not repeated when the
comparator was drawn. The drawn comparator then decided inputs of 0.5 V or more with the wrong
sign at ss_cold, which a full-scale input for 40 µs turned into a lock-up. This overload was not
run on that netlist. The lock-up case is now held in CI by `full_scale` at ss_cold.
