# Finite integrator gain in the dac_isi figure

The bench's bit pattern (1 0 0 0 1 1 at the time, 1 0 0 1 1 0 now) has a zero mean, so the first integrator swings around vcm
without a DC input. A 1 that follows a 0 always comes after a run of zeros, though, when the
integrator sits at one end of its swing (about 0.15 V a side at ff_hot from where the two 1-after-1
pulses sit). ota1's finite gain lets the summing node move by that swing over the gain, and the DAC
current changes with it, so part of isi_pct is a state dependence of the integrator and not ISI of
the DAC.

With the committed ota1 and bias, isi_pct is 0.029 % at tt, 0.001 % at ss_cold and 0.040 % at
ff_hot, where ota1 has its lowest gain. With an ideal scratch stand-in for ota1 (80 dB, never
committed) the same bench gives 0.002 % at tt, 0.012 % at ss_cold and 0.004 % at ff_hot. The bench therefore reads
conservatively at ff_hot, and the DAC's own ISI stays well inside the 0.2 % limit. We kept the
pattern, because in the modulator a 1 after a run of zeros also tends to meet the integrator near
an extreme.
