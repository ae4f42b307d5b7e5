Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. Each fault they showed is
listed here with its fix and with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CLK rise moves the DWA pointer and then the comparators, so
       dac_sel changes while the reference switches may still be closed at
       the end of phi2d. At 0 V about three units swap each cycle, and a
       0.45 % charge leak per swap breaks the linearity row.
     - serious
     - Each DAC driver holds its select in a latch that is transparent only
       while phi1 is high (int1_switches).
     - ``make dac_hold`` (constant code 3, ff_cold and ss at VDDD 1.08 V with
       VDDA 3.6 V, recorded in ``doc/recorded_runs.rst``), and the
       ``select_edges`` figure of the convert bench, which counts
       latched-select edges while phi2 or phi2d is high. Both read 0.
   * - 2
     - Counting on the N integration rises takes the reset-cycle code in
       place of the first code, with the largest weight N(N+1)/2, and drops
       the last code, which gives about 0.22 % FS of residual and 21 mV of
       offset at N = 64.
     - serious
     - The accumulators and the pointer count on the rises of I1 to I(N-1)
       and of the next R1, the pointer holds 0 until I1, and DATA loads at
       R2.
     - ``tests/logic/conversion_tb.sv`` (run by ``make test``): only the first
       code is one count higher and DATA rises by exactly 2,080 (fast) and
       32,896 (precise). Linearity and offset rows.
   * - 3
     - A 60 MHz unity-gain frequency was sized for a single-pole loop. At
       55 degrees of phase margin the envelope of a Miller OTA decays too
       slowly, so settling to 0.02 % takes 66 ns plus slewing, and about
       85 ns at the slow corners.
     - serious
     - Aim for at least 65 degrees in phi2 at ss_hot and ss_cold, counting
       the top-plate switch pole, with at least 60 MHz at the slow corners.
     - settle bench on the first cut: 30.2 ns at ss_hot and 31.6 ns at
       ss_cold (``doc/recorded_runs.rst``), and the settling row at every
       corner.
   * - 4
     - Phase margin was benched only in phi2, but in phi1 and in reset the
       feedback factor rises towards 1 and the margin falls by about 10
       degrees. The second OTA has the same case.
     - serious
     - ota_loop and ota2_loop break the loops in phi1, phi2 and reset with
       their real switched-capacitor loads and print the worst margin.
     - phase_margin, cm_phase_margin, ota2_phase_margin and
       ota2_cm_phase_margin rows.
   * - 5
     - The CI estimate left out the planted faults, and the convert run
       could take 20 to 60 minutes a corner.
     - moderate
     - Circuit faults aim at short benches. The first convert is timed at
       typical with three conversions in one transient, no supply ramp and
       few saved nodes.
     - CPU time printed by the convert bench (``cpu_s``), and the run-time
       section of the README.
   * - 6
     - The seven comparators load each adder output with about 200 fF, not
       100 fF, so the quantizer step falls to about 31 mV.
     - moderate
     - Budget 200 fF, keep C_a = 86 fF and accept the 31 mV step with a
       comparator sigma below 4 mV.
     - quantizer bench (``code_errors``, run by hand), offset row.
   * - 7
     - With sigma 2.5 mV and a 2 mV mean, the 20-sample estimate of
       abs(mean) + 3 sigma exceeds 12 mV for about one seed set in 50 to 100.
     - moderate
     - Budget the offset sigma at 2 mV or less.
     - offset row (20 samples of the first integrator at tt, in CI) and
       ``make mc`` (20 whole-converter samples, ``doc/recorded_runs.rst``).
   * - 8
     - START and MODE were not synchronised and DATA carried no mode, so a
       result could be decoded with the wrong weights.
     - moderate
     - Two-flop synchronisers on START and MODE, and a DATA_MODE output
       loaded with DATA.
     - Not yet covered: the logic's self-checking bench is still to be
       written (pending row logic_bench).
   * - 9
     - VALID pulsed only when DATA changed, so equal results were lost.
     - moderate
     - VALID pulses at every load of DATA.
     - ``tests/logic/conversion_tb.sv`` reads each result at its VALID pulse.
       The self-checking bench case with two equal results is still to be
       written.
   * - 10
     - The adder had no phase to reset on after the comparators decide, so
       at ss_cold a slow comparator could decide on the reset value.
     - moderate
     - phase_gen gives pa, which starts 15 ns after the strobe and ends with
       phi1.
     - phase_gen bench (``strobe_to_pa_ns``) against the comparator bench
       (``decision_ns``) at ss_cold.
   * - 11
     - The largest precise code was misstated.
     - minor
     - 7 x 256 x 257 x 258 / 6 = 19,803,392.
     - ``tests/test_measure.py`` checks the figure. The logic bench case with
       every code at 7 is still to be written.

Second review of the plan
-------------------------

Two more cases were found by reading the plan and the specification, without
simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The first integrator was to be drawn as four cells, each extracted
       alone, and the settling row named the OTA. The wiring of the unit
       array and between the cells was in no run: 100 fF more on each
       summing node lowers the feedback factor from 0.60 to 0.58 and adds
       about 2 ns of settling, so a row reading 59 ns could pass while the
       drawn integrator needs 61 ns.
     - serious
     - int1 is placed and routed from its four cells and checked and
       extracted as one cell. The settling row names int1, and the convert,
       settle and offset benches simulate the extracted int1.
     - settling row on the extracted int1 at every corner, and the int1
       configuration of kind analog.
   * - 13
     - With START pulsed for one conversion, the last code had no defined
       count and load, and BUSY fell one cycle before DATA loaded, so a host
       that read DATA when BUSY fell got the previous result.
     - serious
     - The two rises after the last integration cycle always count the last
       code and load DATA with VALID, whatever START does, and BUSY stays
       high until the rise that loads DATA.
     - ``tests/logic/conversion_tb.sv``: START high for one cycle, in both
       modes, checks the result and that BUSY does not fall before the load.

Review of the first landing
---------------------------

The first landing was read cell by cell and its convert bench was rerun with
the node traces needed to follow one conversion.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - In 9 of 77 cycles of a conversion of +0.4 V at tt the DAC applied one
       unit fewer than the logic counted, and the result read 1.6 % FS high.
       d_cosim dropped the select change of the first of two comparators that
       resolved within its output delay in one analog step.
     - serious
     - The logic loads the DAC selects and the counted code from one
       register, clocked by SAMPLE after every comparator has decided, so
       the selects change at one edge only. The loss is kept as a small deck.
     - ``disagreements`` row of the project's configuration at every corner,
       ``make cosim_loss``, and ``make sweep`` (``doc/recorded_runs.rst``).
   * - 15
     - Converter transients stopped with a timestep too small on phase
       edges, and a retry under other options doubled their CPU time.
     - serious
     - Four nodes that left the rails were found and held: the bias
       start-up midpoint (-10 V), the phase generator's enable feedback
       (0.7 V past both rails), the integrators' common mode in reset, and
       the adder plates at start-up. The stops that remain come from a NaN
       that the PSP model returns on one Newton iterate. A stopped transient
       is run again under settings no looser than the first, and the bench
       prints how many were.
     - ``retried_transients`` of every convert run in ``signoff run``, and
       ``make sweep`` and ``make mc`` (``doc/recorded_runs.rst``).
   * - 16
     - cmc had no DC path, and every bench forced it to 0.8 V.
     - serious
     - cmc is tied to vbcm through about 200 kohm while the logic is in
       reset (CM_RST). No bench sets an initial condition.
     - convert, settle and offset benches, which start from their supplies.
   * - 17
     - The offset sigma was 4.3 mV against the 2 mV budget.
     - serious
     - Each device group's share was simulated and the OTA resized
       (``doc/design_notes.rst``). The offset bench is the first integrator
       alone, so its 20 samples run in CI.
     - offset row (20 samples at tt) and ``make mc``.
   * - 18
     - The level shifter, which also carries the clock, had no bench at its
       worst crossing (ss, -40 C, VDDA 3.6 V, VDDD 1.08 V).
     - moderate
     - A level_up deck prints its rise and fall delay.
     - level_up row of the project's configuration at that crossing.
   * - 19
     - The documents quoted CPU times of an ngspice build that no clean
       machine has.
     - moderate
     - Only the installed ngspice is quoted, with times measured side by
       side in one run.
     - ``cpu_s`` of the convert bench and the README's run-time section.
   * - 20
     - The offset bench exited under CI=true, a switch in the product keyed
       on the environment.
     - moderate
     - The switch was removed.
     - offset row in CI.

Review of the second and third landings
---------------------------------------

The landed tree was rerun on a clean clone and read block by block, its
conversions were repeated by hand on the schematic, and the stopped
transients were traced into the transistor model. Finding 29 (the drawn first
integrator's area and wiring) belongs to the drawing of the rest of the
signal path and is not covered here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The extracted OTA had 51.07 degrees of phase margin in reset at ff,
       85 C, VDDA 3.0 V, against the 55 degrees of the phase-margin row, and
       no row kept the case.
     - serious
     - The zero resistors were raised from 4.7 to 6.2 kohm (wider reset
       switches lowered the margin here). The crossings were rerun on the
       drawn cells.
     - Row ``phase_margin_ff_hot`` (ota_loop on the extracted OTA at ff_cold
       with 85 C and VDDA 3.0 V) and ``make crossings`` (``doc/crossings.rst``).
   * - 22
     - The phase-margin measurement read 441 degrees for phi1 and phi2 of
       the extracted OTA and accepted it.
     - moderate
     - ``phase_margin`` refuses a margin outside 0 to 180 degrees. The cause
       was the input pin columns, each 2 um beside the output in phase with
       it; the pins were swapped and the output wiring mirrored.
     - ``tests/test_measure.py``, and ota_loop, which prints the margin of
       every configuration.
   * - 23
     - An input past full scale followed by one in range gave no code: the
       transient stopped.
     - serious
     - Diode-connected limiters across Cf1 and Cf2 keep both OTAs in their
       loops past full scale, and the transient runs through.
     - Rows ``overrange_saturation``, ``overrange_recovery`` and
       ``overrange_excursion`` (+1.3 V then 0 V at every corner), and the
       -1.3 V runs of ``doc/recorded_runs.rst``.
   * - 24
     - While CM_RST was high both integrators sat at a rail and the
       comparators decided from near balance.
     - serious
     - While CM_RST is high each OTA's output stage and floating class-AB
       pair are turned off, and small switches in cmfb and cmfb2 hold the
       outputs at VCM; the summing nodes follow through int_rst's reset
       switches.
     - Rows ``startup_cm`` and ``startup_excursion`` (startup bench at every
       corner).
   * - 25
     - Transients stopped where one step was too long for a fast event: a
       latch regenerating under a trapezoidal step, and the adder reset edge
       made by a ramp inside phase_gen.
     - moderate (tool)
     - The convert bench places breakpoints ahead of every phase_gen edge,
       taken from the phase_gen deck at the same corner, and every 0.2 ns
       through 4 ns of latch regeneration and through the adder reset ramp's
       edge. No tolerance was loosened.
     - ``retried_transients`` of the convert bench (row ``runs_through``),
       and the side-by-side run of ``doc/recorded_runs.rst``.
   * - 26
     - Every block bench fed ib from an ideal 5 uA.
     - moderate
     - settle, offset, ota_loop, ota2_loop, startup and the model's block
       runs take ib from the bias cell, and print it.
     - Those benches' ``ib_ua`` figures in every sign-off run.
   * - 27
     - The model dropped flicker noise and injected the rest white on each
       sample, and left out the second integrator, the adder and the latch.
     - moderate
     - The first integrator's noise is one seeded sequence drawn from its
       .noise spectrum over the whole record, and the missing sources were
       added.
     - Row ``sndr_precise`` at ss_hot, and ``tests/test_noise.py`` (a pure
       1/f source of known density and a white source of known rms).
   * - 28
     - The DWA tests passed with the loop's pointer modulo 8, offset2 was
       dropped, and the fitted leak2 read 1.00435.
     - moderate
     - The tests run through the loop's own pointer; offset2 is kept; a leak
       above 1 fails the fit. The fit now takes x1 where the second
       integrator samples it, and the adder's x2 plates are released after
       the second integrator's top plates. On the drawn int1 the fit's 0 V
       run sweeps x2 over about 1 V with a cubic term beside the leak, and
       the phase drivers were widened for int1's wiring (design notes,
       "Second integrator's leak on the extracted int1").
     - ``tests/test_model_faults.py`` with the two pointer slips as patches,
       ``tests/test_fit.py``, and the model bench at every corner.
   * - 30
     - The datasheet did not say up to which input level the rows hold.
     - moderate
     - The model finds the largest input that keeps both integrators within
       their swing, and the datasheet states it with SNDR against level past
       full scale.
     - ``make input_range`` and ``tests/test_input_range.py``.
   * - 31
     - The benches imported one another (convert, model, model_noise).
     - minor
     - The fitting and noise code moved into ``nowel_tally/``.
     - Every bench imports only ``nowel_tally``.
   * - 32
     - Forcing the outputs of an OTA in unity feedback makes it drive the
       switches open-loop.
     - serious
     - The output stages are off while the outputs are held (finding 24).
     - startup bench: VDDA and VCM currents while held.
   * - 33
     - Past full scale at ff_cold the second integrator's summing node is
       pushed below ground.
     - serious
     - The limiters of finding 23.
     - Row ``overrange_excursion`` at every corner.
