# Tail of the floating DAC node

When phi falls, dacp and dacn float and discharge into the summing nodes through Rd1. The rto_dac
cell puts 11 fF on each output at tt (12 fF at ss_cold, from a small-signal run with every switch
open), and the wire estimate adds 5 fF, so Rd1 times Ca is 4.5 ns at tt and 5.5 ns at ss_cold.
The tail measured on the DAC current in dac_isi is slower, with a time constant of 6.0 ns at tt,
6.6 ns at ss_cold and 5.0 ns at ff_hot, because the res_high_po body of Rd1 adds its own
distributed capacitance.

The plan keeps tau1 under 6 ns so that its spread over corners moves the gain by less than 0.5 %.
By the cell's own capacitance that holds, but the measured tail at ss_cold is 10 % over. The tail
charge is the same in every pulse, so it does not show as ISI, and the pulse area that dac_isi
reports includes it. Shrinking the pfet switches from w=12 to w=10 would save about 1.5 fF at the
cost of Ron rising from 1.9 k to about 2.3 k at ss_cold. We kept w=12 for now; the model should
take the measured pulse area at each corner rather than a computed tau.

## On the drawn DAC

dac_isi now prints the tail's time constant (`tail_ns`, the worst pulse of the run). It times the
decay of the differential DAC current from 60 % to 22 % of the pulse current, one time constant,
so the switches' own turn-off, which ends about 10 ns after phi falls at ss_cold, is not counted.
On the waveforms of CI on commit a5917cd, with rto_dac and every other active cell extracted,
it reads 6.06 ns at tt, 6.38 ns at ss_cold and 4.21 ns at ff_hot. The drawn DAC carries less on its
floating nodes than the first schematic cut (6.6 ns at ss_cold), but τ1 still lies 6 % above the
6 ns that the plan set. Its spread over the corners, 2.2 ns, is 0.28 % of a period against a pulse
of half a period, so it moves the gain by 0.56 % from ff_hot to ss_cold, against the plan's 0.5 %.
The tail charge is the same in every pulse and lies inside the measured area that the model takes,
so it shows in the full-scale error at each corner (datasheet) and not as ISI. We leave the
switches as they are and keep the target listed as missed.

The first CI run with the new figure (commit 528852d) failed rto_dac's faults check. The NRZ
fault's DAC never lets go of its resistors after a 1 that follows a 1, so its tail never fell
below 60 % of the pulse, the post stopped with no value, and a fault run with no value catches
nothing. Because the tail gates no row, the post now reports a missing tail on its error output
and still prints the ISI figures, and the NRZ fault fails `dac_isi` with 1.20 % again (post run
on that CI's fault waveforms at tt).
