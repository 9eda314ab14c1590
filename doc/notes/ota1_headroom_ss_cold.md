# ota1 pairs starved at ss_cold

The first cut of ota1 had no body bias. At ss_cold (0.9 V, 0 C) the lvt input pair needed 0.415 V of gate-source voltage at its input common mode of 0.45 V, so the tail node sat at 35 mV and the tail device was deep in triode. The pair carried 1.9 µA instead of 3 µA. The CMFB pair was worse off, with 9 mV on its tail, so the output CMFB lost control and the sinks pulled both outputs down to 0.03 V. Stage 2 fell to 0.29 µA and ota1_loop gave no value, as it should.

Both lvt pairs now sit in one deep n-well whose p-well (node body) is forward biased from half a bias unit (two vbp units in series) into 500 kΩ of res_high_po. With the bias cell the body reads 0.19 V at ss_cold, 0.22 V at tt and 0.27 V at ff_hot (it follows the PTAT bias current), below the 0.3 V allowed. ota2 uses the same scheme. We think the same CMFB headroom was why the earlier ota2's output loop never reached unity gain at ss_cold. Its CMFB loop now crosses at 1.9 MHz with 87 degrees there.

That last claim about the tails did not hold. An operating point at ss_cold, run later for the passive crossing, showed the input pair's tail at 60 mV and the CMFB tail at 30 mV, both still in triode, and ota1 drawing 0.86 of its design current. The loop rows held there, but at the passive crossing (ss, 0.9 V, 0 C, resistors and capacitors low) the common-mode margin fell below 45 degrees. ota1 now has 750k in its body resistor and a CMFB pair of twice the width, which bring the tails to 74 mV and 58 mV at ss_cold (schematic operating point) and its supply ratio to 0.97. They are still below their vdsat at that corner. The note on the passive crossing gives the runs. ota2 keeps 500k, because its margins held at every corner and at both crossings.
