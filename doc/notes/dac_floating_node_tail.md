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
