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
     - ``tests/logic/first_code_tb.sv`` (run by ``make test``): only the first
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
     - offset row (20 samples), run by ``make offset`` outside CI. The first
       cut measured a sigma of 4.3 mV on 17 samples, so this case is open.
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
     - ``tests/logic/first_code_tb.sv`` reads each result at its VALID pulse.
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
