Recorded runs
=============

These figures come from schematic simulations made outside CI with the
session build of ngspice 45. They are kept here because CI either does not
run these benches or runs them with the stock build, whose figures are in the
CI log. Each table names the command that made it.

Whole converter
---------------

``signoff run signoff/nowel_tally.toml`` (tt and ff_cold) and
``signoff sim signoff/nowel_tally.toml convert --corner ss_cold`` and
``--corner ss_hot``. Fast conversions of -0.8, 0 and +0.8 V, one transient a
input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code at -0.8 V
     - Code at 0 V
     - Code at +0.8 V
     - code_error_pct
     - residual_pct
     - power_mw
     - select_edges
     - CPU of the three transients
   * - tt
     - 31,767
     - 160,160
     - 288,555
     - 0.08335
     - 0.00021
     - 2.3476
     - 0
     - 932 s
   * - ss_cold
     - 31,808
     - 160,164
     - 288,512
     - 0.06993
     - 0.00083
     - 1.5954
     - 0
     - 685 s
   * - ss_hot
     - 31,834
     - 160,160
     - 288,447
     - 0.06181
     - 0.00406
     - 2.0688
     - 0
     - 680 s
   * - ff_cold
     - 31,642
     - 160,146
     - 288,627
     - 0.12175
     - 0.00239
     - 2.6998
     - 0
     - 872 s

At ss_cold one transient and at ss_hot another stopped with a timestep too
small under trapezoidal integration and ran through on the first fallback
(Gear, xtrtol 3). The code error is mostly a gain error of about 0.2 %, the
same sign at both ends.

Offset, 20 mismatch samples
---------------------------

The offset bench ran 20 times at tt within the ``signoff run`` above, before
the convert bench retried stopped transients. Samples 1, 3 and 4 stopped with
a timestep too small and gave no figure. Samples 8, 9, 16 and 17 ran on a
fallback setting.

.. list-table::
   :header-rows: 1

   * - Samples with a figure
     - Mean
     - Sigma
     - abs(mean) + 3 sigma
     - Limit
   * - 17 of 20
     - 1.27 mV
     - 4.34 mV
     - 14.3 mV
     - 12 mV

The row is not met. The largest samples are 11.78 mV (sample 8, on the Gear
fallback) and 7.42 mV (sample 10). The budget of the plan is a sigma of 2 mV,
so the first cut's offset is about twice its budget. ``make offset`` runs the
20 samples again.

DAC select hold
---------------

``make dac_hold``: the logic is driven with a constant code of 3, so the
pointer moves three units every cycle, and the input is set to the DAC level
of that code (-1/7 V), so the ideal charge a cycle is zero. ``error_mv`` is the
first integrator's drift a cycle over the 63 integration cycles, referred to
the input. ``select_edges`` counts edges of the latched selects while phi2 or
phi2d is high.

.. list-table::
   :header-rows: 1

   * - Condition
     - error_mv
     - select_edges
   * - ff_cold (ff, 3.6 V, 1.32 V, -40 C)
     - -0.4562
     - 0
   * - ss, VDDA 3.6 V, VDDD 1.08 V, 85 C, wcs
     - -0.2771
     - 0

The ff_cold run stopped twice with a timestep too small and ran through on
Gear with the default trtol. The drift also holds the first integrator's own
offset, which this bench does not separate from a charge leak.

Settling at the slow corners
----------------------------

The settle bench of the first cut gave 31.59 ns at ss_cold and 30.21 ns at
ss_hot (``signoff run`` above), against the 60 ns limit.

Block benches
-------------

These decks are not sign-off benches. They were run with
``python3 scripts/ngrun.py`` while the blocks were designed.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - comparator.sp
     - decision_ns
     - 2.498
     - 4.071
     - 4.161
     - 1.632
   * - comparator.sp
     - current_ua
     - 12.02
     - 11.44
     - 12.04
     - 11.91
   * - quantizer.sp
     - code_errors
     - 0
     - 0
     - not run
     - not run
   * - phase_gen.sp
     - strobe_to_pa_ns
     - 26.07
     - 28.25
     - 41.88
     - 15.72
   * - phase_gen.sp
     - current_ua
     - 31.16
     - 27.34
     - 27.72
     - 34.65
