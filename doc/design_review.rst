Design review
=============

The plan was reviewed before any circuit work by reading it against the specification, the locked
limits and the kit's model files, with no transistor simulation. Each finding below names its
failing case, the fix that went into the plan, and the bench or run of this project that covers it.
A finding whose part is not built yet has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The first stage rests at vdd minus the Vsg of its lvt loads (0.30 V at ss_cold, 0.82 V at
       ff_hot). An nfet second stage driven from there starves at one end and rails at the other.
     - serious
     - The second stage is an lvt pfet common-source pair that mirrors the loads, with nfet sinks
       under the output CMFB.
     - ``ota1_loop`` and ``ota2_loop`` print ``stage2_ua`` and ``s1cm_v`` at every corner; the
       crossings (ss at 1.1 V and 0 C, ff at 0.9 V and 70 C) were run once by ``signoff sim``.
   * - R2
     - A 300-cycle run opens its window at 34 us while the bias may still be starting, and a few
       stuck bits move the mean by about 1 % FS.
     - serious
     - 384 cycles, window on the last 256. The post script gives no value when the bias, vcm or
       an integrator has not settled at the window's start, or when the bits do not toggle.
     - ``sdm_dc`` at every corner; ``tests/test_bitstream.py`` feeds a railed integrator and a
       stuck bitstream and expects no value.
   * - R3
     - Start-up judged against the bias's own final value passes a bias that never starts, and
       the supply row passes a dead circuit.
     - serious
     - Settling is judged against the design current of the corner, with no value below 0.8 of
       it, over ramps of 1 us, 10 us and 1 ms and a dip to 0.3 V. The supply bench gives no value
       unless the bias probe is at its design current and the bitstream toggles.
     - ``bias_start`` at every corner; ``tests/test_settle.py`` feeds a waveform that never
       starts.
   * - R4
     - The agreement figure would read another bench's results, which benches never share.
     - serious
     - The agreement bench runs the whole-circuit deck itself, then the model.
     - ``agreement`` at every corner (0.006, 0.006 and 0.018 % FS at tt, ss_cold and ff_hot).
   * - R5
     - The noise budget used nominal-RC quantization noise and a low noise gain, and left out the
       T network and one-sided ISI, so the worst corner fell to 68.1 to 70.1 dB.
     - serious
     - Budget at the worst corner with every term; Rd2 centred on the RC spread; ISI measured in
       both directions and designed to 0.05 %.
     - ``dac_isi`` prints ``isi_pct`` and ``isi0_pct``; ``model`` at every corner (worst 70.9 dB
       at ff_hot with Rd2 at 775k, set by ``make rd2-trim``).
   * - R6
     - With C2 = 3 pF the second integrator swings 0.29 to 0.40 V a side at the fast-RC corner and
       clips.
     - serious
     - C2 = 5 pF with the T network at 49 Mohm (same resonance), and the model clips at the OTAs'
       measured output limits.
     - ``netlist/integrator2.spice`` holds 5 pF; ``model`` clips at the limits that its block run
       measures, and v2 peaks at 0.33 V differential at ff_hot.
   * - R7
     - The full-scale equation left out the floating node's tail charge, worth 0.63 % FS at
       +0.25 FS.
     - serious
     - Full scale includes the tail and Ron; Rd1 is set from the pulse area measured at tt.
     - ``dac_isi`` prints ``area_fc`` and ``fs_gain``; ``sdm_dc`` at every corner.
   * - R8
     - The extracted ota1 rows seemed not to reach the extracted netlist in a configuration of
       kind models.
     - none
     - No change: kind models takes a cell's layout key and simulates its extraction.
     - ``ota1_loop``, ``offset``, ``dac_isi``, ``sdm_dc`` and ``supply`` simulate ota1_core's
       extraction; each run's cell list names it as extracted by Magic.
   * - R9
     - The whole-circuit run at a 1 ns step takes about 8 minutes.
     - minor
     - Maximum step 2 ns and a 20-cycle timing run at ss_cold before the long one.
     - The timing run and the long runs are recorded in the design note on CPU time; the CI time
       is given when the first cut is closed.
   * - R10
     - An ISI window aligned to phi lets an NRZ DAC pass, because its q edge falls in the
       previous window.
     - minor
     - Each pulse area runs from one clk rising edge to the next.
     - The planted fault ``tests/faults/dac_nrz.patch``, now in the DAC's layout script, fails
       ``dac_isi`` (0.72 to 7.93 % in CI on commit 3926cd2). The bench starts the integrator at
       its balance, because the latch's state at the operating point is arbitrary (design note on
       the NRZ fault).
   * - R11
     - A reference that rises before vdd forward-biases every DAC pfet's well and powers vdd.
     - minor
     - The DAC's pfet switches sit in their own n-well on vrefp (finding D1 of the later review),
       so no junction conducts and the datasheet's rule allows any order.
     - ``make power-up`` at tt, ss_cold and ff_hot, references first and a vdd dip to 0.3 V,
       outside CI, recorded in the design note on power-up order.
   * - L1
     - At ss_cold the modulator's 0.9 V bit drives a level shifter on the 1.8 V digital supply.
       With standard-threshold input devices the shifter may flip late or never, and no bench
       reads the shifter's output.
     - serious
     - The decimator's bench must take its bits from a transistor-level shifter on ``q`` in the
       whole-circuit run, with the digital supply at its highest; a low-threshold shifter if the
       kit's fails.
     - ``level_shifter`` prints ``rise_ns`` and ``fall_ns`` at every corner, and ``sdm_dc`` reads
       the bit at the shifter's output on vdig (1.95 V at ss_cold), where the decimator's RTL
       takes it through d_cosim.

Review of the first transistor cut
----------------------------------

The landed first cut and the plan were read again against the specification. F1 to F3 come from the
figures of that cut, and C1 to C6 from a review of the changes to the plan after it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At ss_cold the bias rests 1.99 % below its design current, so the start-up figure of
       29.3 us was the time the current took to creep inside a 2 % band around the design value,
       not the start-up itself.
     - minor
     - Start-up is the time until IB enters and stays within 1 % of its own final value, with no
       value unless that final value lies within 10 % of the corner's design current.
     - ``bias_start`` at every corner; ``tests/test_settle.py`` (known time constant, a bias 5 %
       and 15 % off its design value, one that never starts, unequal cases in both orders).
   * - F2
     - Extraction renumbers devices and flattens the cell, so a bench that reads a device by name
       (the stage-2 current) or keeps the common-mode loops on a schematic copy of the core stops
       measuring the drawn amplifier.
     - serious
     - The drawn leaf is ``ota1_core`` (``ota2_core`` alike), with both common-mode loops open at
       its ports, and ``ota1`` ties them. The loop benches take the stage-2 check from the OTA's
       own supply current and output common mode.
     - ``ota1_loop`` and ``ota2_loop`` print ``supply_ua`` and ``supply_ratio`` at every corner;
       ``signoff/ota1.toml`` runs ``ota1_loop`` on the extraction.
   * - F3
     - The loop's mean sits about 1.1 % below the pulse-area full scale at every corner (tt:
       0.2477 measured against 0.2504 predicted). The causes are the summing node's
       finite-bandwidth excursion acting on Rin and the T network, the bench's 1 kohm source,
       and the T network's DC path.
     - minor
     - No circuit change, because the error stays inside the 1 % FS row. The model carries the
       three terms from its equations.
     - ``agreement`` at every corner; ``python3 -m model.terms`` splits the gap at tt into 0.174,
       0.068 and 0.031 % FS (design note on the model's agreement).
   * - C1
     - A decimator that samples the bit on the rising clock edge races the comparator's next
       decision by about 2 ns at ff_hot, and no bench would see it.
     - serious
     - The decimator registers the bit on the falling edge of its clock, its input delay comes
       from the measured comparator and shifter delays, and its RTL runs inside ``sdm_dc``.
     - ``sdm_dc`` prints ``word_error_pct_fs`` at every corner (row decimated_word).
   * - C2
     - A model that feeds a fixed measured pulse loses the excursion on Rin and the T network,
       the source resistance and the T network's DC path, and uses 60 % of the agreement budget
       without saying why.
     - serious
     - The model drives Rd from an effective reference to its own summing node and carries the
       source resistance and the T network.
     - ``agreement`` at every corner; ``tests/test_model.py`` halves the bandwidth and sees the
       excursion term double.
   * - C3
     - Once ``ota1_core`` is drawn, signoff simulates its extraction, so a planted fault in its
       schematic reaches no row.
     - minor
     - The diode-load fault is a patch to the layout script, rebuilt by ``make layout``.
     - The fault entry on the ``sndr`` row. It moves the model's SNDR by 2.1 to 3.1 dB (CI on
       commit c5f216d) but not below 68 dB, so it is a listed miss (design note on the diode-load
       fault).
   * - C4
     - With 0/1 bits a sinc3 word reaches exactly 2^18, so a register one bit short shows only
       when every bit of a span is 1.
     - minor
     - 0/1 input, 19-bit unsigned output, and a bench with an all-ones stretch.
     - ``decimator_sim`` with the fault entry cic_register, which fails it.
   * - C5
     - Reading the stage-2 current by device name disappears once ``ota1_core`` is extracted.
     - minor
     - As F2.
     - ``ota1_loop`` and ``ota2_loop`` at every corner.
   * - C6
     - The shifter is ratioed, so its worst case is a slow nfet against a fast pfet, which none of
       the three corners runs.
     - minor
     - One crossing run at sf, 0 C, 0.9 V and vdig 1.95 V, recorded.
     - ``level_shifter`` at corner sf_cold, run by ``make crossings`` and recorded in the design
       note on crossing corners.

Review of the landed design, and of power-down and the drawing plan
--------------------------------------------------------------------

The landed design was read again with its run outputs, and the comparator was run alone at
ss_cold down to 1 uV of input (D rows). The plan's new power-down, well, input-range and drawing
sections were read against the specification and the landed circuits, with no simulation (P rows).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A reference that is up while vdd is down, ramping or dipping powers vdd through the DAC's
       pfet switches, whose wells sat on vdd (65.5 uA at tt and 314 uA at ff_hot from vrefp with
       the references 10 us ahead). A vdd dip with the references held was never run.
     - serious
     - The two pfet switches of each DAC sit in their own n-well on vrefp. The only path left from
       vrefp is a DAC resistor into an unpowered summing node.
     - ``make power-up`` at tt, ss_cold and ff_hot, with the references 10 us ahead and with vdd
       dipping to 0.3 V while they stay up, recorded with each reference's current in the design
       note on the power-up order.
   * - D2
     - At ss_cold the OTA tails sit at 74 mV (input pair) and 58 mV (CMFB pair), below
       saturation, and no input common-mode range was stated. The loop benches also drove the
       DAC, v2 and the second integrator's ground at the input common mode, so at 0.40 V they
       starved ota1 (2.9 MHz) and ota2 (no value), although neither node follows the input.
     - serious
     - The datasheet gives 0.40 to 0.50 V. The loop benches drive only the input source at the
       input common mode and keep the rest at the references' midpoint, as in the modulator.
       Both OTAs then hold every row at both ends of the range (ota1 4.21 MHz at 0.40 V in CI
       on commit 3926cd2).
     - Rows ``ota1_*_input_cm`` and ``ota2_*_input_cm`` at ss_cold with 0.40 and 0.50 V;
       ``make input-cm`` runs ``sdm_dc`` at ss_cold with 0.40 V once, recorded in the design
       note on the input common-mode range.
   * - P1
     - In power-down the plan pulled only vbn and vbp to the rails, so the bias core kept running
       and its output devices fought the clamps (2.4 to 3.8 uA).
     - serious
     - pd also takes g to vdd and a to vss, holds the start-up node low and cuts the start-up
       pull-up with a series device. The vcm divider is cut at its vrefn end.
     - Row ``power_down_current`` at every corner (``power_down`` gives no value unless the bias
       core and outputs sit at their rails and the bit is 0); ``bias_start``'s restart case after
       20 us of power-down, inside the start-up rows.
   * - P2
     - In power-down the bit is 0 while clk_dig runs, so the decimator keeps sending words that
       settle at -FS, and its flip-flops draw current from vdig that no bench sees.
     - serious
     - pd clears the decimator synchronously (no words, valid low), and it restarts as after
       reset. The flow reports its clock power in power-down, and the datasheet tells the system
       to stop clk_dig.
     - ``decimator_sim`` runs pd in mid-frame and fails on any word, valid or unknown output
       under it; ``decimator_flow`` prints ``pd_clock_ua``.
   * - P3
     - Extracting ota1_core alone took the whole-circuit run from 3 to 10 minutes, and the
       remaining cells bring about twice as many resistor segments again.
     - serious
     - Every drawn cell is timed on the 40-cycle run before and after its extraction, and the
       384-cycle run must stay within 15 minutes a corner. A cell that breaks that stays
       schematic in the modulator's configuration.
     - The design note on CPU time; CI's time in each closing note.
   * - P4
     - A decimal slip in Rd2 puts Rd2 and the second DAC's area outside the model's plausibility
       bounds, so the model stops with an error and the fault catches nothing.
     - serious
     - The model fault leaves one C1 plate out on each side (5.85 pF), inside the bounds. A weaker
       ota1 tail was tried first and the model refused it (design note on the model fault).
     - Fault entry ``c1_plate`` on the ``sndr`` row: 71.6, 72.2 and 66.7 dB at tt, ss_cold and
       ff_hot in CI on commit 3926cd2, with the model's block runs reading C1 as 5.85 pF at tt.
   * - P5
     - Drawing the integrator networks as cells of their own would break the model's passives
       run, which reads each R and C by instance and length, or leave the model on the schematic
       while ``sdm_dc`` simulates the drawing.
     - serious
     - The networks get lock files before they are drawn, and the passives run then measures each
       network at its ports through signoff's netlist.
     - Not built yet: the networks are undrawn, and the row ``integrator_networks`` in
       ``signoff/pending`` stands until they are.

Review of the power-down landing
--------------------------------

The landed design was run again in CI on a clean clone, on a machine two to three times as slow a
thread as the one it was developed on, and its 40-cycle whole-circuit run was timed there with a
changed step and tolerance on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D3
     - On the slower machine ``sdm_dc`` had not finished after its 25 minutes at any corner, so
       every whole-circuit row gave no value and the modulator's configuration ended SIGNOFF FAIL
       after 37.5 minutes. The 40-cycle run took 27,870 time points at 3.5 Newton iterations
       each, with a 2 ns maximum step and reltol 1e-4, and three cells were still to be
       extracted.
     - serious
     - ``sdm_dc`` takes a 10 ns maximum step and its own reltol of 1e-3, while the block benches
       keep 1e-4 because the DAC's pulse area moves with the looser tolerance. ota1_core's
       sense, output-sense and body resistors are single snakes. Each drawn cell was timed
       before and after its layout key. With all six active cells extracted the 384-cycle run
       at tt takes 0.42 of commit 33f2603's time, side by side on one machine.
     - The design note on CPU time (both pairs, each cell, and the figures against commit
       3926cd2, each within 0.05 % FS); every whole-circuit row at every corner in CI; CI's time
       in the closing note.
   * - D4
     - ota1's offset over 16 mismatch samples read 1.19 mV sigma against 0.72 mV one landing
       earlier, with ota1_core unchanged, and the datasheet gave a figure whose cause was not
       known. The ratio of the two lies at the edge of what 16 samples can tell apart.
     - minor
     - A Pelgrom estimate from the sizes of the input pair and the loads, and one run of 64
       samples outside CI, which the datasheet now gives.
     - ``make offset-64`` and the design note on mismatch.
   * - D5
     - The full scale from the pulse area is 0.4999 V at tt and 0.4891 V at ss_cold, because the
       phase gating and the drawn drivers lose 2.2 % of the pulse at slow and cold, and the
       loop's own full scale spreads from 0.495 to 0.506 V. The datasheet gave no gain error.
     - minor
     - The datasheet gives the full-scale error at every corner, from the pulse area and from
       the loop's weighted mean. A pulse width that does not depend on the drivers' delay, and
       Rd1 taken from the loop's full scale, follow the networks' drawing.
     - ``dac_isi`` (``fs_v``) and ``sdm_dc`` (``mean``) at every corner in CI.
   * - D6
     - At ss_cold the drawn comparator decided inputs from 0.5 V with the wrong sign, locking the
       loop at full scale.
     - serious
     - Shields between fa, fb and the latch nodes, 1 um holds, a 10 um pair.
     - Rows ``comparator_large_sign`` and ``dc_mean_after_full_scale``.

Review of the plan for the networks, the macro and the spectrum
---------------------------------------------------------------

The plan's sections on drawing the integrator networks and the macro, and on a transistor-level
spectrum, were read against the specification and the landed circuits, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - The networks' port measurement drove resp with 1 V and held every other port at 0 V. The
       T network's common-mode path then dominates, and the summing node takes 0.26 uA, which
       reads 3.84 MOhm instead of 48.5 MOhm. That would move the resonance from 5.8 to about
       21 kHz and fail agreement, and one figure cannot give arm and shunt apart.
     - serious
     - The T network is measured as a differential two-port: resp and resn at +-0.5 V for its
       transfer resistance, then the summing nodes driven for its load, with arm and shunt
       solved from both. C1 and C2 come from the AC current at the output port with the summing
       node held.
     - The model's passives run at the ports, equal to the instance values within 0.1 % on the
       schematic; ``agreement`` at every corner; the unit test of the two-port solution.
   * - Q2
     - The plan moved the C1-plate fault into integrator1_rc's layout script once the cell is
       drawn. A drawn cell that breaks the run-time ceiling stays schematic in the modulator's
       configuration, so the sndr row would simulate the unpatched schematic and the faults
       check would fail.
     - serious
     - The fault follows what the modulator's configuration simulates: the netlist while
       integrator1_rc has no layout key there, the layout script once it has.
     - The c1_plate fault in CI (it patches ``netlist/integrator1_rc.spice`` today); the
       ``integrator_networks`` row in ``signoff/pending`` until the networks are drawn.
   * - Q3
     - LVS refuses ideal elements, and the top level carries its wire estimates (10 fF on q and
       qb, 5 fF on each DAC line), so the macro's LVS against it would fail, while dropping them
       would leave the whole-circuit rows with no top-level wire load.
     - serious
     - The macro gets its own schematic with the same instances and no estimates, held equal to
       the top level apart from them by a unit test.
     - The ``sdm_macro`` row in ``signoff/pending`` until the macro is drawn.
   * - Q4
     - A 384-cycle ``sdm_dc`` row on the macro's extraction would run every cell extracted plus
       the top-level wiring with no fallback, past 15 minutes a corner, and CI would come to
       about 40 minutes.
     - serious
     - The macro's configuration has one short row (supply current over 32 cycles), and its
       384-cycle run is a make target outside CI, recorded.
     - The ``sdm_macro`` row in ``signoff/pending`` until the macro is drawn.
   * - Q5
     - One 4,096-cycle transistor record cannot check the model to 1.5 dB: the NTF zeros crowd
       the in-band noise into a few top bins, so one record's SNDR scatters by 1.2 to 1.4 dB. At
       4.06 kHz HD3 falls out of band, and a run takes more than two hours.
     - serious
     - The tone lies at 9 cycles in 4,096 (2.81 kHz), the model runs 64 noiseless records of the
       same length from different start states, the transistor figure must lie inside their
       5 to 95 % range, and HD2 and HD3 are compared apart.
     - ``make spectrum`` at tt and ff_hot, recorded in the design note on the transistor
       spectrum.
