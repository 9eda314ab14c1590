# The diode-load fault and the model's SNDR row

The planted fault `tests/faults/ota1_diode_loads.patch` wires the stage-1 loads of the drawn
ota1_core as diodes in the layout script, and its entry rebuilds the layout with `make
layout`. signoff extracts the faulty cell and reruns the model bench, whose block runs see
the broken amplifier. The fault should fail the `sndr` row. It does not: the model loses 3.5
to 4 dB of SNDR and stays above 68 dB at every corner, so the fault is a listed miss in
`signoff/pending`. Below are the patch's first cut and the three attempts.

## First cut of the patch

Moving the loads' gates to their drains left the cell's gate port without any metal,
because only those gates reached its track, and the layout script stopped at the port
label (`can't read "label(gate)"`). The patch now also puts the end dummy xmd2's gate on
that net (its drain and source stay on vdd), so the port keeps its track and the cell
still extracts.

## Attempt 1: let the model judge a weak amplifier

The block runs refused the faulty amplifier at every corner, because its gain of 28 lay
below their plausibility range (30 and up). A refused block run is an error and not a
failed row, and signoff's fault check counts only a row that goes from pass to fail. We
widened the range to a gain of 3 and a bandwidth of 0.1 MHz. With the patch on a scratch
copy, `signoff sim -j 1 --out build/fd signoff/rto_sdm.toml model --corner CORNER` gave 69.5
dB at tt and 68.8 dB at ff_hot, and at ss_cold the block run gave no value, because the
output was still moving 6.5 us into the output-limit run. The full `signoff run` on commit
869a87e then reported the fault as not caught for the same reason.

## Attempt 2: measure the faulty amplifier at ss_cold too

The faulty amplifier ramps at a third of the healthy one's rate and needs more than 6 us to
reach its limits at ss_cold. The output-limit run now gives each output 12 us to reach its
limit on each side (36.5 us in all, 3 s more). On a scratch copy of commit f53ce81 (the one
that made this change) with the patch applied, `signoff sim -j 1 --out build/fd3_CORNER
signoff/rto_sdm.toml model --corner CORNER` gave:

| Corner | ota1 A0 | ota1 gain-bandwidth | ota1 noise | noise in band | SQNR | SNDR |
|---|---|---|---|---|---|---|
| tt | 28.5 (29 dB) | 1.48 MHz | 165 nV/rtHz | 40.5 uV | 72.5 dB | 69.2 dB |
| ss_cold | 26.1 | 1.12 MHz | 167 nV/rtHz | 40.9 uV | 70.8 dB | 68.6 dB |
| ff_hot | 28.9 | 1.85 MHz | 167 nV/rtHz | 41.0 uV | 70.8 dB | 68.9 dB |

On the real cell the same runs give 734, 6.05 MHz, 42 nV/rtHz, 19.4 uV and 73.0 dB at tt.
Stage 1 loses its gain, so stage 2's noise reaches the input and the noise doubles, and the
first integrator leaks below about 1.8 kHz. The quantization noise moves by 1 to 1.5 dB only,
because most of the in-band quantization noise lies near the band edge, above the leak.

## Attempt 3: does the model miss what the fault does to the transistors?

If the model left out an effect of the broken amplifier, the transistors would show it. The
agreement bench on the same scratch copy at tt (`signoff sim -j 1 --out build/fa
signoff/rto_sdm.toml agreement --corner tt`) gave a transistor mean of 0.2431 (0.69 % FS low,
against 0.23 % FS on the real cell) and a model mean of 0.2448, a difference of 0.165 % FS
within the 0.5 % FS row. The model follows the faulty circuit's loss of DC gain. A
first-order estimate, not a run, puts the distortion of the faulty weak-inversion input pair,
with about 11 mV differential at its summing node, below -75 dBc referred to the input.

## Conclusion

The plan expected the diode loads to leave ota1 with about 20 dB of gain. The extraction gives
29 dB, and at that gain the loop keeps 68.6 dB at its worst corner. Making the row fail would
need a weaker design or a changed fault, which the rules do not allow, so the fault entry stays
in and stands on the pending list with its best figure, 68.6 dB at ss_cold.
