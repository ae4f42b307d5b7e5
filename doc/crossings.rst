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

Running the crossings
---------------------

A crossing is not a corner of ``signoff/nowel_tally.limits.toml``, so
``signoff sim`` can reach only the first of them (``--corner ss_cold --at
vdd=3.6``). ``scripts/crossings.py`` runs the nine block benches at all four
crossings instead::

    python3 scripts/crossings.py
    python3 scripts/crossings.py --crossing ff_hot_lv --bench ota2_loop

Each bench is run as ``signoff/nowel_tally.toml`` configures it, with its own
deck and post script. The drawn cells (ota, cmfb, int1_switches, int1_caps and
int1) are extracted first with ``signoff extract signoff/int1.toml`` and
replace their schematics in every deck that includes them, with the inner
node names of the flat int1 (``xint1.xota_tail``); ``--schematic`` keeps the
schematics. The script writes the crossing's header with ``ngrun.header``, makes the deck's
``.include`` paths absolute with ``ngrun.absolute_includes``, runs ``ngspice
-b`` in an environment from ``ngrun.environment`` and then runs the post
script from the project root in the same environment. At most two ngspice
processes run at a time (``--jobs 1`` for one). Every run has its own folder,
``build/crossings/CROSSING/BENCH``, with the deck, the ngspice log and the
post script's log.

The script prints a table of the figures against their limits and writes
every figure, the CPU time of each run and the misses to
``build/crossings/crossings.json``. A run counts as failed when ngspice or the
post script exits with an error, when the log holds an error, a failed
measure that the bench does not list in ``may_fail``, or no analysis at the
crossing's temperature, and when a figure of the table is missing. The exit
code is 1 for any failed run, 2 when every run gave its figures but one
misses a judged limit, and 0 otherwise.

Results
-------

The table comes from one run of ``scripts/crossings.py --jobs 2`` on the
circuit of commit c42f9ca, after the phase drivers were widened for the drawn
int1 and the select latch columns of int1_switches were respaced (36 runs,
1,460 s of CPU, 738 s of wall time). The script extracts the drawn cells first
(``signoff extract signoff/int1.toml``), so ota_loop, settle and startup
simulate the extracted OTA, CMFB, switches and caps, and every other block is
a schematic. Every run gave its figures. One figure misses: the start-up
excursion at ss_cold_hv, 0.328 V on cmrstb against 0.3 V, which is the row
``startup_excursion_hv`` and stands in ``signoff/pending``
(``doc/design_notes.rst``, "Start-up kick on cmrstb at the high-supply
crossing"). The run before these changes, on commit e5290ba's circuit, read
0.267 V there and missed nothing.

A limit marked "spec" is a row of the specification, "budget" is a block
budget of the architecture, and "row" is a limit of a row of the project's
configuration (see Rows below). Current budgets hold at typical, so a figure
above one at a crossing is noted but is not a miss.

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
     - 39.27
     - 64.59 (above)
     - 51.83
     - 38.09
   * - phase_gen
     - nonoverlap_ns
     - about 3 (budget), at least 1.0 (row)
     - 1.849
     - 2.381
     - 2.005
     - 1.514
   * - phase_gen
     - strobe_to_pa_ns
     - at least 15 (row)
     - 22.16
     - 29.05
     - 23.32
     - 18.66
   * - phase_gen
     - current_ua
     - 150 with the shifters and drivers (budget)
     - 63
     - 47.84
     - 43.74
     - 65.62
   * - level_up
     - rise_ns
     - at most 2.5 (row)
     - 0.4853
     - 0.3233
     - 0.4268
     - 0.1809
   * - level_up
     - fall_ns
     - at most 2.5 (row)
     - 2.11
     - 1.286
     - 1.627
     - 0.7098
   * - level_up
     - rails_ok
     - 1 (row)
     - 1
     - 1
     - 1
     - 1
   * - comparator
     - decision_ns
     - at most 10 (row)
     - 4.205
     - 2.777
     - 3.863
     - 1.778
   * - comparator
     - current_ua
     - 14.3, a seventh of 100 (budget)
     - 11.82
     - 12.28
     - 11.49
     - 12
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
     - 0.9694
     - 1.044
     - 1.045
     - 0.9818
   * - quantizer
     - ladder_ua
     - 50 (budget)
     - 45.67
     - 54.58 (above)
     - 55.6 (above)
     - 45.67
   * - ota_loop (extracted)
     - dm_pm_deg
     - at least 55 (spec)
     - 73.11
     - 60.42
     - 67.2
     - 73.88
   * - ota_loop (extracted)
     - cm_pm_deg
     - at least 45 (spec)
     - 72
     - 63.53
     - 65.44
     - 72.34
   * - ota2_loop
     - dm_pm_deg
     - at least 55 (spec)
     - 71.45
     - 59.39
     - 64.79
     - 73.4
   * - ota2_loop
     - cm_pm_deg
     - at least 45 (spec)
     - 79.23
     - 73.49
     - 75.87
     - 79.08
   * - settle (extracted int1)
     - time_ns
     - at most 60 (spec)
     - 43.12
     - 24.8
     - 27.59
     - 43.72
   * - startup (extracted int1)
     - cm_mv
     - at most 100 (row)
     - 50.63
     - 51.78
     - 24.04
     - 38.12
   * - startup (extracted int1)
     - excursion_v
     - at most 0.3 (row)
     - 0.3282 (miss)
     - 0.2528
     - 0.2689
     - 0.2725

The same benches, run by hand through ``scripts/ngrun.py`` at the sign-off
corners, give a non-overlap of 1.25 ns (ff_cold) to 2.96 ns (ss_hot), an
adder reset delay of 15.7 ns (ff_cold) to 41.9 ns (ss_hot), a threshold
scale of 0.967 (ss_hot) to 1.043 (ff_cold) and a level shifter fall delay of
0.687 ns (ff_cold) to 1.95 ns (ss_hot). The comparator's offset figure is 0
within 0.001 mV at every crossing, because these runs draw no mismatch. The
20 mismatch samples of the offset row at tt (a standard deviation of 2.90 mV
and a mean of 0.00 mV) come from a ``signoff sim`` run made before the latch
nodes got their wire loads, and were not repeated here.

Findings
--------

Second OTA phase margin at ff_hot_lv
   Before the second integrator's reset switches were widened, ota2_loop gave
   54.1 degrees at ff, 85 C, VDDA 3.0 V, below the 55 degree row. The worst
   case is reset in phi2, where the reset switch across Cf2 is in the
   feedback path. Hot and at 3.0 V the switch is at its most resistive while
   the ff OTA has its highest unity-gain frequency, so the switch adds most
   phase lag here. With the wider switches the margin is 57.0 degrees at
   59.7 MHz, and the case stays as the row ota2_phase_margin_ff_hot (ff_cold
   with ``at = {temp = 85, vdd = 3.0}``).

First OTA phase margin at ff_hot_lv
   The extracted OTA gave 51.07 degrees at ff, 85 C, VDDA 3.0 V, in reset
   during phi2, with the bench's ideal 5 uA. With the bias cell's own current
   there (6.4 uA) and the zero resistors raised from 4.7 to 6.2 kohm it gives
   60.4 degrees, and the case is the row phase_margin_ff_hot on the extracted
   OTA (ff_cold with ``at = {temp = 85, vdd = 3.0}``).

Adder reset delay at ff_cold
   The phase generator gives 15.7 ns from the comparator strobe to pa at
   ff_cold, 0.7 ns above the row's 15 ns. The crossings give 18.8 to 29.3 ns,
   so the sign-off corner ff_cold, which CI runs, is the case to watch.

Non-overlap below the architecture's 3 ns
   The phase generator gives 1.25 to 2.96 ns between a delayed phase's fall
   and the other phase's rise, at every corner and crossing. The design notes
   set this gap on purpose, while the architecture still speaks of about
   3 ns. A 10 to 90 % edge is 0.4 to 0.6 ns at the crossings, so 1.0 ns is
   the row's limit. Either the architecture text or the phase generator must
   change so that the two agree.

Ladder and bias currents with bcs passives
   With rppd at its low corner the ladder draws 54.6 to 55.6 uA, and the bias
   draws 64.6 uA at ff_hot_lv. Both budgets are for the power row at
   typical, which these crossings do not judge.

Settle deck on the schematic
   The settle deck's nodeset guesses under the extracted int1's flat names
   (``xint1.xota_pbias``) stopped ngspice on the schematic with a ".nodeset
   syntax error", because a guess on a missing node is skipped only when its
   value is a plain number. Made plain numbers (at VDDA 3.3 V), they moved the
   extracted int1's settling at ss_hot from 51.13 to 51.85 ns, which showed
   that the deck's figure hung on its starting point. signoff gives the
   hierarchical guesses the flat names itself, so the flat ones were dropped,
   and the deck now measures after six reset cycles (``doc/design_notes.rst``,
   "Settling that moved with the operating-point guesses").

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
   * - phase_margin_ff_hot
     - ota_loop.dm_pm_deg
     - at least 55 degrees
     - ff_cold at 85 C and VDDA 3.0 V
     - the specification's phase-margin row, on the extracted OTA
   * - ota2_phase_margin_ff_hot
     - ota2_loop.dm_pm_deg
     - at least 55 degrees
     - ff_cold at 85 C and VDDA 3.0 V
     - the specification's row for the second OTA
   * - startup_excursion_hv
     - startup.excursion_v
     - at most 0.3 V
     - ss_cold at VDDA 3.6 V
     - the start-up row at the crossing ss_cold_hv; not met (``signoff/pending``)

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

CPU time at the crossings
-------------------------

The first run of the day, every bench at every crossing with the drawn cells
extracted (36 runs), took 2,091 s of CPU and 1,567 s of wall time with the
installed ngspice, two runs at a time on a machine that other jobs loaded
heavily, so the figures are not comparable with other records. The slowest
runs were the quantizer (92 to 123 s), ota_loop at ss_cold_bcs (154 to 161 s
with its operating point's gmin steps), settle (122 to 226 s) and startup
(40 to 54 s). ``build/crossings/crossings.json`` holds each run's CPU time.
