Corner crossings
================

The sign-off corners pair the slow process with the low supplies and the fast
process with the high supplies, and move the passives with the transistors.
The specification's ranges (VDDA 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to
85 C) also allow the combinations below. Each block's shortest bench was run
once at each of them, outside CI, on the schematic. None of these runs is part
of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - VDDD
     - Temperature
     - res, cap, hbt
     - Stresses
   * - ss_cold_hv
     - ss
     - 3.6 V
     - 1.08 V
     - -40 C
     - wcs
     - the level shifters, whose 1.08 V input devices fight PMOS loads on 3.6 V
   * - ff_hot_lv
     - ff
     - 3.0 V
     - 1.08 V
     - 85 C
     - bcs
     - fast amplifiers with slow switches and little headroom
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
     - slow transistors with small capacitors and low rppd
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - -40 C
     - wcs
     - fast transistors with large capacitors and high rppd

Running a crossing
------------------

A crossing is not a corner of ``signoff/nowel_tally.limits.toml``, so
``signoff sim`` can reach only the first of them (``--corner ss_cold --at
vdd=3.6``). For the others, give the header function of ``scripts/ngrun.py``
a corner of your own and run the deck behind it, exactly as ``ngrun.py`` does
for a named corner::

    import sys
    sys.path.insert(0, "scripts")
    import ngrun

    corner = {"process": "ff", "vdd": 3.0, "temp": 85,
              "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddd": 1.08}}
    text, corner = ngrun.header("ff_hot_lv", corner)

Write the deck's title line, then ``text``, then the rest of the deck with its
``.include`` paths made absolute (``ngrun.absolute_includes``), run
``ngspice -b`` in an environment from ``ngrun.environment``, and then run the
bench's post script, if it has one, from the project root with the same
environment.

These runs were made before the first OTA was resized for offset, before the
phase generator's enable nodes got their capacitors and the comparators'
latch nodes their wire loads, and before the second integrator's reset
switches were widened. They were not rerun after those changes. The two cases
kept as rows of the sign-off configuration (the level shifter at ss_cold_hv
and the second OTA at ff_hot_lv) are measured again in every CI run. With the
wider reset switches the second OTA has 57.0 degrees at ff_hot_lv
(``signoff sim signoff/nowel_tally.toml ota2_loop --corner ff_cold --at
temp=85 --at vdd=3.0``).

Results
-------

Every figure comes from the schematic. A limit marked "spec" is a row of the
specification, "budget" is a block budget of the architecture, and
"row" is a limit of a row of the project's configuration
(see Rows below). Current budgets hold at typical, so a figure above
one at a crossing is noted but is not a miss.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_bcs
     - ff_cold_wcs
   * - bias
     - settle_us
     - at most 10 (spec)
     - 0
     - 0
     - 0
     - 0
   * - bias
     - current_ua
     - 60 (budget)
     - 39.3
     - 64.6 (above)
     - 51.8
     - 38.1
   * - phase_gen
     - nonoverlap_ns
     - about 3 (budget), at least 1.0 (row)
     - 1.59
     - 2.36
     - 1.85
     - 1.38
   * - phase_gen
     - strobe_to_pa_ns
     - at least 15 (budget)
     - 22.4
     - 29.3
     - 23.6
     - 18.8
   * - phase_gen
     - current_ua
     - 150 with the shifters and drivers (budget)
     - 35.8
     - 28.4
     - 25.2
     - 37.6
   * - level_up
     - rise_ns
     - at most 2.5 (row)
     - 0.483
     - 0.322
     - 0.425
     - 0.180
   * - level_up
     - fall_ns
     - at most 2.5 (row)
     - 2.11
     - 1.29
     - 1.63
     - 0.710
   * - level_up
     - rails_ok
     - 1 (row)
     - 1
     - 1
     - 1
     - 1
   * - comparator
     - decision_ns
     - at most 10 (budget)
     - 4.15
     - 2.74
     - 3.82
     - 1.73
   * - comparator
     - current_ua
     - 14.3, a seventh of 100 (budget)
     - 11.7
     - 12.2
     - 11.4
     - 11.9
   * - quantizer
     - code_errors
     - 0 (row)
     - 0
     - 0
     - 0
     - 0
   * - quantizer
     - threshold_scale
     - 0.9 to 1.1 (row)
     - 0.959
     - 1.044
     - 1.041
     - 0.971
   * - quantizer
     - ladder_ua
     - 50 (budget)
     - 45.7
     - 54.6 (above)
     - 55.6 (above)
     - 45.7
   * - ota_loop
     - dm_pm_deg
     - at least 55 (spec)
     - 76.6
     - 59.1
     - 67.3
     - 78.5
   * - ota_loop
     - cm_pm_deg
     - at least 45 (spec)
     - 77.6
     - 71.8
     - 74.0
     - 77.9
   * - ota2_loop
     - dm_pm_deg
     - at least 55 (spec)
     - 71.0
     - **54.1 (miss)**
     - 61.5
     - 73.3
   * - ota2_loop
     - cm_pm_deg
     - at least 45 (spec)
     - 80.3
     - 73.8
     - 76.4
     - 80.3
   * - settle
     - time_ns
     - at most 60 (spec)
     - 31.4
     - 18.5
     - 22.3
     - 30.3

At the sign-off corners the same benches give a non-overlap of 1.32 ns
(ff_cold) to 2.81 ns (ss_hot), a threshold scale of 0.967 (ss_hot) to 1.043
(ff_cold) and a level shifter fall delay of 0.687 ns (ff_cold) to 1.95 ns
(ss_hot). The comparator's offset figure is 0 within 0.001 mV at every
corner, because these runs draw no mismatch. With the offset row,
``signoff sim`` ran 20 mismatch samples at tt, whose offset figures have a
standard deviation of 2.90 mV and a mean of 0.00 mV.

Findings
--------

Second OTA phase margin at ff_hot_lv
   ota2_loop gives 54.1 degrees at ff, 85 C, VDDA 3.0 V, below the 55 degree
   row. The worst case is reset in phi2, where the reset switch across Cf2
   (1/0.45 um NMOS with a 2/0.4 um PMOS) is in the feedback path. Hot and at
   3.0 V the switch is at its most resistive while the ff OTA has its highest
   unity-gain frequency (52 MHz), so the switch adds most phase lag here. The
   same bench with both reset switches four times wider gave 57.0 degrees at
   this crossing. The fix belongs to int2_switches and must be rerun at every
   corner, and the case should stay as a row (ota2_phase_margin at ff_cold
   with ``at = {temp = 85, vdd = 3.0}``) or be listed as pending.

First OTA phase margin at ff_hot_lv
   ota_loop gives 59.1 degrees, also in reset during phi2. The row holds, but
   this is the lowest margin of the first OTA at any corner or crossing.

Non-overlap below the architecture's 3 ns
   The phase generator gives 1.3 to 2.8 ns between a delayed phase's fall and
   the other phase's rise, at every corner and crossing. The design notes set
   this gap on purpose (1.3 ns at ff_cold, 1.9 ns at tt), while the
   architecture still speaks of about 3 ns. A 10 to 90 % edge is 0.4 to
   0.8 ns, so 1.0 ns is the row's limit. Either the architecture
   text or the phase generator must change so that the two agree.

Ladder and bias currents with bcs passives
   With rppd at its low corner the ladder draws 54.6 to 55.6 uA, and the bias
   draws 64.6 uA at ff_hot_lv. Both budgets are for the power row at
   typical, which these crossings do not judge.

level_up bench start
   The first version of the level_up bench started from an operating point,
   which failed at ff_cold_wcs (timestep too small at the buffer's inner
   node). The bench now ramps both supplies from zero in 5 ns and starts with
   ``uic``, as the phase_gen bench does.

Rows
----

The level shifter carries the clock to the phase generator and the DAC
selects to the select latches. The selects leave the logic within 15 ns of
the clock rise and must reach the latches before phi1 ends, about 80 ns
later, so any delay below a few ns leaves them a wide margin. The clock copy
sets the time of every phase edge against the logic's own CLK, and its rise
and fall delays differ, which lengthens one phase and shortens the other by
the difference. Keeping each delay below 2.5 ns keeps that shift inside the
3 ns that the timing table gives between a clock edge and the phase that
follows it. The clock copy drives more gate than a select copy, whose load is
one transmission gate of its select latch, so the bench drives the phase
generator with the clock copy and its figures bound the selects too. The
reset copy is heavier still, but it is held for two cycles and has no timing
of its own to meet. The row is held at ss_cold with ``at = {vdd = 3.6}``, which is
ss_cold_hv above.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
     - Source of the limit
   * - level_up_rise, level_up_fall
     - level_up.rise_ns, level_up.fall_ns
     - at most 2.5 ns
     - ss_cold at VDDA 3.6 V
     - timing table, as above
   * - level_up_rails
     - level_up.rails_ok
     - 1
     - ss_cold at VDDA 3.6 V
     - both outputs within 5 % of their rails
   * - comparator_decision
     - comparator.decision_ns
     - at most 10 ns
     - all
     - architecture, comparator budget
   * - comparator_offset
     - comparator.offset_mv
     - sigma at most 4 mV, 20 samples
     - tt
     - architecture, 13 % of a 31 mV step
   * - quantizer_codes
     - quantizer.code_errors
     - 0
     - all
     - twelve known sums must give their codes
   * - threshold_span
     - quantizer.threshold_scale
     - 0.9 to 1.1
     - all
     - no budget in the architecture, see below
   * - nonoverlap
     - phase_gen.nonoverlap_ns
     - at least 1.0 ns
     - all
     - about two edges, see Findings
   * - adder_reset_delay
     - phase_gen.strobe_to_pa_ns
     - at least 15 ns
     - all
     - timing table, phi_a after every decision

The comparator's offset figure is the differential input, less the
threshold, at which the preamplifier's two outputs balance. It is found by a
DC sweep with the latch held in reset, so the latch's own offset, divided by
the preamplifier gain of about 3.6, is not in it. The transient that follows
centres its 1 mV overdrive on that balance point. In a mismatch sample the
latch's offset can still exceed 1 mV, and then the bench prints no decision
time, so the comparator bench must list ``tout`` in ``may_fail`` for the
offset row's samples to count. At a corner, a missing decision time fails
its row. The threshold scale is the ladder span over 6/7 of the adder's gain. The
architecture gives no budget for it, and 0.9 to 1.1 moves the outer
thresholds by at most 0.3 step, which the loop treats like quantization
error.

CPU time at tt, installed ngspice
----------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU
   * - bias_startup
     - 1.2 s
   * - phase_gen
     - 9.3 s
   * - level_up
     - 14.5 s
   * - comparator
     - 16.8 s (the offset sweep adds about 4 s)
   * - quantizer
     - 68.9 s
   * - ota_loop, ota2_loop
     - 2.4 s, 0.8 s
   * - settle
     - 30.0 s
