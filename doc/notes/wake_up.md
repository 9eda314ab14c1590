# Wake-up from power-down

When pd falls, the bias starts again from zero through its start-up circuit, whose kick is already
set (design note on the bias restart). The integrators restart from whatever their capacitors
held, and the comparator's latch, cleared to 0 in power-down, decides again on the next rising
edge of clk. The modulator's weighted mean must be within 1 % FS of the input over the 256 cycles
that start 50 us after pd falls. We ran the whole circuit for this outside CI.

## Bench

`bench/wake_up.sp` is the sdm_dc deck without the decimator, at +0.25 FS from a supply ramp. pd
rises 20 us before it falls, and it falls 64 clock periods after the ramp plus a fraction of a
period given by the parameter pdphase, plus 10 ns, with 2 ns edges through 500 ohm at vdig.
pdphase = 0 puts the fall 10 ns after clk starts to rise, just after the comparator's decision.
pdphase = 0.6 puts it 10 ns after phi starts to fall, just after a DAC pulse ends. The run ends
257 periods after the window opens.

The post reads the bits at the level shifter's output, 0.4 periods after each rising edge of clk,
as sdm_dc does, and takes the triangular-weighted mean of the 256 cycles from the first edge at
least 50 us after pd falls. It gives no value unless pd made one pulse of 20 us (within 0.1 us),
vbn stayed below 50 mV and the bit at 0 over the last 5 us of power-down, and the window's
bitstream toggles at least 32 times. It also prints how long after pd falls vbn takes to stay
within 0.5 % of its final level (`bias_us`) and the integrator outputs to leave the rails for good
(`integrators_us`), with the same measures as the power-up runs.

`make wake-up` writes the scratch configuration build/wake_up.toml and runs both phases at one
corner, `signoff sim -j 1 --out build/wake-up-clk-CORNER build/wake_up.toml wake_up --corner
CORNER --at pdphase=0` and the same with `phi` and `--at pdphase=0.6`. We ran those lines at every
corner. Each run takes about 8 minutes on one thread.

## Results

The two signoff lines of `make wake-up` with CORNER set to tt, ss_cold and ff_hot, on commit
5ad6557:

| Corner | pd falls after | bias_us | integrators_us | mean | error, % FS (limit 1) |
|---|---|---|---|---|---|
| tt | clk rising (0.013 of a period) | 4.82 | 1.15 | 0.24780 | 0.220 |
| tt | phi falling (0.613 of a period) | 5.10 | 1.09 | 0.24792 | 0.208 |
| ss_cold | clk rising (0.013 of a period) | 5.62 | 2.35 | 0.25146 | 0.147 |
| ss_cold | phi falling (0.613 of a period) | 5.87 | 2.36 | 0.25134 | 0.134 |
| ff_hot | clk rising (0.013 of a period) | 5.08 | 0.63 | 0.24780 | 0.220 |
| ff_hot | phi falling (0.613 of a period) | 4.89 | 0.63 | 0.24756 | 0.244 |

Every case is well inside 1 % FS. The bias is back within 6 us and both integrators are off the
rails within 2.4 us, so the window opens more than 40 us after the loop is running again. The
errors are close to those of sdm_dc after a supply ramp (0.214 % FS at tt in the power-up runs
and 0.147 % FS at ss_cold in `signoff sim -j 1 --out build/pd-sdm_dc-ss_cold signoff/rto_sdm.toml
sdm_dc --corner ss_cold` on the same commit). The phase at which pd falls moves the mean by at most
0.024 % FS.

Before the bias restart was changed, the same tt run with pd falling just after clk gave a mean
of 0.24780 (error 0.220 % FS, bias_us 5.54), because the bias at tt restarted in about 10 us either
way. At ss_cold the first cut would have needed about 48 us to restart the bias, which leaves
almost nothing of the 50 us, so that case was only run after the change.
