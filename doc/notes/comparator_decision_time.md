# Comparator decision time at 0.9 V

The first comparator was a StrongARM latch (lvt pair w=1 l=0.5) feeding a NAND set-reset latch
directly. It failed three ways. At tt with 1 mV of input it took 58 ns to settle q, because the
lvt pair runs in weak inversion at 0.45 V of common mode and the output nodes discharge through it.
At ss_cold the decision sometimes came after phi had risen, so in dac_isi one period drove the wrong
reference for part of its pulse (about 100 fC in place of 896 fC). At ff_hot with 1 mV alternating
input, q stuck at 1. The likely cause is that the NAND gates loaded the latch nodes with a capacitance
that depended on the stored bit, which gives the comparator hysteresis. We did not isolate it,
but it went away once the latch nodes drove inverters instead.

We moved to a double-tail latch. The first stage only integrates the input difference, and the
second stage has its own pfet tail, so regeneration no longer waits on the weak input pair.
Inverters between the latch and the set-reset latch make the load independent of the stored bit.
A first cut with small devices was right in polarity only after swapping the reset switches, and
still took 59 ns at ss_cold, so the pair was widened to w=6 l=0.15 and the second stage and
latch were scaled up. Measured with 1 mV alternating input through 1 kohm, clk from 500 ohm, and
q and qb loaded by two rto_dac cells and 15 fF each:

| Corner | Delay from clk to the last q edge | Comparator supply current |
|---|---|---|
| tt | 4.7 ns | 0.20 uA |
| ss_cold | 21.1 ns | 0.32 uA |
| ff_hot | 1.8 ns | 0.48 uA |

This is a scratch deck, not a committed bench. Offset and kickback were not measured.

In the same scratch deck we integrated the current through each 1 kohm input resistor over the
first 60 ns after the clock edge. The kickback is about 2.3 fC a side at tt (1.3 fC at ss_cold,
3.0 fC at ff_hot), almost all of it common mode; the difference between the two sides stays under
0.04 fC, which is 7 uV on the 5 pF of the second integrator.

## With power-down

The comparator's clock now passes a NAND with pdb and an inverter (clki) before it reaches the
first stage, so that pd can hold it in reset, and the set-reset latch gained a series device on
each side to clear q in power-down. The model bench's comparator block run (1 mV, the level
shifter and both drawn DACs as its load) gives 26.49 ns at ss_cold and 2.36 ns at ff_hot
(`signoff sim -j 1 signoff/rto_sdm.toml model --corner CORNER`, commit 50df050), against 21.72
and 1.96 ns before. The two gates cost about 5 ns at ss_cold, which leaves 51 ns before phi
rises. The decimator's SDC takes the new figures.
