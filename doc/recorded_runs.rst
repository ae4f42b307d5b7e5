Recorded runs
=============

These are runs that CI does not make, or makes in a shorter form. Each section
names the command that made its figures and says whether they come from the
schematic or the extracted layout. Every CPU time is that of the installed
ngspice 45 on this project's machine, and times that are compared were
measured side by side in one run.

Whole converter in CI
---------------------

One run of ``.ci/run`` on a clean clone of commit c42f9ca, with an empty HOME,
``../shared`` read-only beside the clone and no other job on the 8-core
machine. It ended SIGNOFF PASS for int1 and nowel_tally (37 of 37 rows, 3 of 3
faults caught) with exit status 0, in 4,560 s of wall time, and its process
tree took 29,899 s of user and 108 s of system CPU (``/usr/bin/time`` around
``.ci/run``). The tests took 72 s, the int1 sign-off about 140 s, the
nowel_tally rows 4,044 s and its faults 294 s. That is over the 60 minutes
that CI must stay within, and a 2-core machine would need about 4.2 hours
for the same CPU time. The convert bench alone took 23,887 s of it: at each
corner the three fast conversions, the +1.3 V then 0 V pair and the three
loop-filter runs, which the model bench at that corner then took as they
were. Its transients all ran through under the first setting, with no select
edge in phi2 and no disagreement, and every overrange transient gave 320,320
and then the 0 V code of its corner exactly.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code at -0.8 V
     - Code at 0 V
     - Code at +0.8 V
     - Model's codes
     - code_error_pct
     - model_error_pct
     - residual_pct
     - power_mw
     - Overrange excursion (V)
     - Convert CPU
   * - tt
     - 31,941
     - 160,316
     - 288,685
     - 31,944, 160,295, 288,646
     - 0.12394
     - 0.01218
     - 0.00062
     - 2.4409
     - 0.283 (xlsel0.x)
     - 5,929 s
   * - ss_cold
     - 31,953
     - 160,295
     - 288,631
     - 31,957, 160,279, 288,598
     - 0.10708
     - 0.01030
     - 0.00062
     - 1.6777
     - 0.271 (cmrstb)
     - 6,016 s
   * - ss_hot
     - 31,988
     - 160,315
     - 288,632
     - 32,005, 160,308, 288,608
     - 0.10739
     - 0.00749
     - 0.00104
     - 2.1451
     - 0.260 (sel4)
     - 5,877 s
   * - ff_cold
     - 31,870
     - 160,341
     - 288,806
     - 31,882, 160,324, 288,769
     - 0.16171
     - 0.01155
     - 0.00062
     - 2.8148
     - 0.295 (sel4)
     - 6,065 s

Largest device voltage in the overrange transients: 3.685, 3.408, 3.378 and
3.995 V, on the level shifters' output nmos (xlsel3.xmn3, xlsel4.xmn3).

Whole converter in CI, commit 7b4f7d7
-------------------------------------

The convert bench in one run of ``.ci/run`` on a clean clone of commit
7b4f7d7 (2,692 s on 8 cores, with no other job on the machine): fast
conversions of -0.8, 0 and +0.8 V, one transient each, with the extracted
int1 and every other block as a schematic. Each code is the DAC applying
exactly the counted code (no select edge in phi2 and no disagreement at any
corner). The code error is mostly a gain error of about 0.2 %, the same sign
at both ends. The model's codes come from the parameters that the same bench
fitted at the same corner beside the transients (extracted int1), and
model_error_pct is the largest difference from the transistor codes. The CI
run of commit 490f72e, made the same day on the same machine while make sweep
and make model also ran, printed the same code_error_pct, residual_pct and
model_error_pct at every corner and the same tt codes, in 2,658 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code at -0.8 V
     - Code at 0 V
     - Code at +0.8 V
     - Model's codes
     - code_error_pct
     - model_error_pct
     - residual_pct
     - power_mw
     - Transients run again
     - CPU of the three
   * - tt
     - 31,706
     - 160,122
     - 288,555
     - 31,687, 160,098, 288,514
     - 0.10177
     - 0.01280
     - 0.00177
     - 2.4877
     - 1 (+0.8 V)
     - 2,535 s
   * - ss_cold
     - 31,754
     - 160,128
     - 288,509
     - 31,739, 160,108, 288,480
     - 0.08679
     - 0.00905
     - 0.00073
     - 1.7191
     - 1 (+0.8 V)
     - 2,989 s
   * - ss_hot
     - 31,774
     - 160,118
     - 288,476
     - 31,756, 160,095, 288,444
     - 0.08054
     - 0.00999
     - 0.00146
     - 2.1751
     - 0
     - 2,281 s
   * - ff_cold
     - 31,593
     - 160,118
     - 288,662
     - 31,561, 160,080, 288,602
     - 0.13705
     - 0.01873
     - 0.00198
     - 2.8781
     - 3
     - 3,573 s


Power is a row at tt only, so the other corners print it without a limit.

Convert CPU time, old and new
-----------------------------

Three fast conversions of 0 V at tt were run side by side in one run, one
transient each, while other converter runs loaded the machine: the convert
bench as it stood before the work recorded in this file (its own tree and
logic, trapezoidal integration with xtrtol 3), and the present bench with and
without KLU.

.. list-table::
   :header-rows: 1

   * - Bench
     - Transient
     - CPU
   * - Before (schematic)
     - 12.6 us, ran through
     - 576 s
   * - Present, Sparse (schematic)
     - 12.8 us, ran through
     - 545 s
   * - Present, KLU (schematic)
     - stopped at 9.48 us, then run again with Gear
     - 1,032 s for both runs

Without KLU the present transient takes 0.95 times as long as the one before.
Its record is 0.2 us longer: the clock now starts at 0.5 us and the conversion
at the eighth clock rise, where it started at the tenth rise from 20 ns. The KLU
run met the PSP NaN described in ``doc/design_notes.rst``, so its time is not
comparable. The input sweep of that time ran with KLU in the same run: its
tt transients that ran through on the first setting took 409 to 477 s. The
input sweep recorded below is a later run, whose CPU times are not comparable
with these.

Conversion of +0.4 V at tt
--------------------------

``make convert MODE=fast VIN=0.40 CORNER=tt`` on the schematic read code
224,379, +0.400968 V, 0.048 % FS above its input, with no disagreement. The
transient stopped under the first setting and ran through on the retry,
1,041 s of CPU for both runs. The first cut read +0.4325 V under Gear with
xtrtol 3, with the DAC one unit short of the counted code in 9 of 77 cycles.

Offset of the first integrator
------------------------------

The offset bench (``benches/offset.sp``) drives the first integrator alone at
0 V with codes 4 and 3 alternating under DWA rotation, so that over each pair
of cycles every unit is used once, and reads the drift of x1 over 14 cycles,
referred to the input. 20 mismatch samples at tt, schematic, with the
signoff configuration's seeds:

.. list-table::
   :header-rows: 1

   * - OTA
     - Mean
     - Sigma
     - abs(mean) + 3 sigma
   * - First cut
     - -0.47 mV
     - 2.52 mV
     - 8.05 mV
   * - Resized for offset
     - -0.20 mV
     - 1.53 mV
     - 4.78 mV

The group shares behind the resize are in ``doc/design_notes.rst``. A sample
takes 25 s of CPU at tt. The offset row in CI runs the same bench on the
extracted int1.

DAC select hold
---------------

``make dac_hold`` was run on the first cut, before the logic sampled the
comparators at SAMPLE, and has not been run since. The logic was driven with a
constant code of 3, so the pointer moved three units every cycle, and the input
was set to that code's DAC level (-1/7 V). ``error_mv`` is the first
integrator's drift a cycle over 63 cycles, referred to the input, and
``select_edges`` counts edges of the latched selects while phi2 or phi2d is
high.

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

Block benches at the crossings
------------------------------

The block benches at the crossings of the specification's ranges are recorded
in ``doc/crossings.rst``. The level shifter's case and the second OTA's case
are rows of the sign-off configuration, so CI measures them in every run.

Behavioural model by hand
-------------------------

``make model MODE=precise`` (tt) on a clean clone of commit 490f72e, with
every block as a schematic, ran the three open-loop loop-filter runs and the
two .noise decks in 9 min 33 s of wall time and 6 min 42 s of user CPU,
ngspice's included, while CI ran on the same machine. It printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - b1, input_gain, leak1
     - 0.503992, 1.00227, 0.998188
   * - b2, leak2
     - 1.00111, 1.00435
   * - adder_x1, adder_x2 (weights over the input's)
     - 3.97405, 1.9899
   * - thresholds (over the adder's scale)
     - -0.8645 -0.5763 -0.2881 +0.0001 +0.2884 +0.5766 +0.8647
   * - int1_noise_uv, comparator_noise_uv (.noise estimates)
     - 269.77, 352.57
   * - unit_sigma_pct (kit's cap_cmim at 66.7 um2)
     - 0.1225
   * - sndr_precise_db with DWA, without DWA
     - 88.866, 70.093
   * - gain_error_pct, offset_mv
     - 0.2273, -0.0024
   * - retried_runs
     - 0

The sine is 0.9 V at 395.3 Hz, 17 periods in 1,024 precise conversions. The
sign-off's model bench runs the same fits on the extracted int1 at each
corner; its figures are in the datasheet.

Drawn cells by hand
-------------------

``make layout`` on the same clean clone drew ota, cmfb, int1_switches,
int1_caps and int1 into ``build/gds`` in 54 s of wall time with no error in
Magic's logs. DRC and LVS of these cells are checks of ``signoff/int1.toml``,
run by CI.

Datasheet
---------

``make datasheet`` on the clean clone of commit 7b4f7d7, right after its CI
run, read that run's sign-off folders and the sweep and mismatch sections
above and wrote ``doc/datasheet.rst`` and its four plots in 10 s of wall
time. They are the committed ones.

.. sweep start
Input sweep
-----------

``make sweep``: fast conversions of 11 inputs, one transient each, from the
schematic with the installed ngspice. Code error is (result - input) / 2 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (V)
     - Result (V)
     - Code error (% FS)
     - Disagreements
     - CPU (s)
   * - tt
     - -0.95
     - -0.951986
     - -0.0993
     - 0
     - 272
   * - tt
     - -0.76
     - -0.761751
     - -0.0875
     - 0
     - 305
   * - tt
     - -0.57
     - -0.571285
     - -0.0643
     - 0
     - 503
   * - tt
     - -0.38
     - -0.380863
     - -0.0432
     - 0
     - 743
   * - tt
     - -0.19
     - -0.190422
     - -0.0211
     - 0
     - 696
   * - tt
     - +0.00
     - -0.000031
     - -0.0016
     - 0
     - 735
   * - tt
     - +0.19
     - +0.190428
     - +0.0214
     - 0
     - 335
   * - tt
     - +0.38
     - +0.380869
     - +0.0434
     - 0
     - 331
   * - tt
     - +0.57
     - +0.571297
     - +0.0648
     - 0
     - 346
   * - tt
     - +0.76
     - +0.761751
     - +0.0875
     - 0
     - 334
   * - tt
     - +0.95
     - +0.951986
     - +0.0993
     - 0
     - 307
   * - ss_cold
     - -0.95
     - -0.951717
     - -0.0859
     - 0
     - 766
   * - ss_cold
     - -0.76
     - -0.761464
     - -0.0732
     - 0
     - 321
   * - ss_cold
     - -0.57
     - -0.571123
     - -0.0562
     - 0
     - 336
   * - ss_cold
     - -0.38
     - -0.380744
     - -0.0372
     - 0
     - 888
   * - ss_cold
     - -0.19
     - -0.190372
     - -0.0186
     - 0
     - 386
   * - ss_cold
     - +0.00
     - +0.000000
     - +0.0000
     - 0
     - 371
   * - ss_cold
     - +0.19
     - +0.190397
     - +0.0198
     - 0
     - 668
   * - ss_cold
     - +0.38
     - +0.380732
     - +0.0366
     - 0
     - 347
   * - ss_cold
     - +0.57
     - +0.571116
     - +0.0558
     - 0
     - 378
   * - ss_cold
     - +0.76
     - +0.761451
     - +0.0725
     - 0
     - 421
   * - ss_cold
     - +0.95
     - +0.951717
     - +0.0859
     - 0
     - 373

The transients of tt -0.57 V, tt -0.38 V, tt -0.19 V, tt +0.00 V, ss_cold -0.95 V, ss_cold -0.38 V and ss_cold +0.19 V stopped with a timestep too small under the first setting and ran through on a retry (Gear with a 1 ns largest step, or XSPICE's own trtol), and their CPU time holds both runs.

The 22 runs were made by ``make sweep JOBS=3`` on a clean clone of commit b459d87, beside ``make mc JOBS=3``; the circuit, the convert bench and the logic are the same in the commit that records them. Every code and disagreement count is the same as in the record before, made with the same circuit in an earlier session; the CPU times differ from that record's, and CPU times are compared here only when they were measured side by side.

.. sweep end

.. mc start
Whole-converter mismatch
------------------------

``make mc``: fast conversions of 0 V at tt with the kit's mismatch libraries,
sample N with seed N, from the schematic with the installed ngspice.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset (mV)
     - Disagreements
     - CPU (s)
   * - 1
     - +0.574
     - 0
     - 321
   * - 2
     - +1.467
     - 0
     - 655
   * - 3
     - +2.572
     - 0
     - 688
   * - 4
     - -3.103
     - 0
     - 318
   * - 5
     - +0.362
     - 0
     - 344
   * - 6
     - +1.230
     - 0
     - 344
   * - 7
     - -0.144
     - 0
     - 349
   * - 8
     - -1.449
     - 0
     - 346
   * - 9
     - -1.498
     - 0
     - 557
   * - 10
     - +1.186
     - 0
     - 704
   * - 11
     - +1.873
     - 0
     - 353
   * - 12
     - +2.154
     - 0
     - 324
   * - 13
     - -2.310
     - 0
     - 332
   * - 14
     - +0.656
     - 0
     - 347
   * - 15
     - +1.573
     - 0
     - 363
   * - 16
     - -3.122
     - 0
     - 374
   * - 17
     - -1.798
     - 0
     - 649
   * - 18
     - -0.100
     - 0
     - 342
   * - 19
     - -1.224
     - 0
     - 363
   * - 20
     - -0.162
     - 0
     - 362

20 of 20 samples gave a figure: mean -0.06 mV, sigma 1.73 mV, abs(mean) + 3 sigma 5.26 mV.

The transients of samples 2, 3, 9, 10 and 17 stopped with a timestep too small under the first setting and ran through on a retry (Gear with a 1 ns largest step, or XSPICE's own trtol), and their CPU time holds both runs.

These samples were run by ``make mc JOBS=3`` on a clean clone of commit b459d87, beside ``make sweep JOBS=3``; the circuit, the convert bench and the logic are the same in the commit that records them. Every offset is the same as in the record before, made in an earlier session. The offset row of the sign-off configuration measures the first integrator alone; these samples include every other block's mismatch too.

.. mc end

Overrange, negative
-------------------

An input of -1.3 V followed by 0 V, two fast conversions in one transient, on
the schematic, made by hand with
``python3 benches/convert.py --figures code --inputs=-1.3,0 --one-transient --rails --corner CORNER``.
The tt run was made on commit 5f4a17b, with the breakpoints of that commit
(75 a clock period, without the window through the adder reset ramp); the
ff_cold run on commit 5ce7ca1, with the present breakpoints. Neither commit
has the phase generator's stack-node hold of cdec4b6. The excursion is the
largest distance of any node beyond the rails after the supply ramp, and the
device voltage the largest across any hv device in the same window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code of -1.3 V
     - Code of 0 V after it
     - 0 V as voltage
     - Excursion (V)
     - Its node
     - Device voltage (V)
     - Transients run again
     - CPU (s)
   * - tt
     - 0
     - 160,173
     - +0.081 mV
     - 0.285
     - xlrst.x (level shifter)
     - 3.585
     - 0
     - 1,281
   * - ff_cold
     - 0
     - 160,174
     - +0.087 mV
     - 0.279
     - xlsel4.x (level shifter)
     - 3.879
     - 0
     - 1,283

Both codes of -1.3 V are 0, the bottom of the range, so the result saturates
without folding back. The largest excursion is the inner node of a level
shifter, which dips the same amount at every select edge in range too. The
device voltage is VDDA plus that dip. The kit's model files give 3.3 V as the
hv devices' largest drain-source voltage, and the specification's supply range
reaches 3.6 V, so every device that sees the whole supply exceeds that figure
at the top of the range, in range as much as past full scale. Both runs were
made while other jobs loaded the machine, so their CPU times are not
comparable with other records.

Edge leads alone, side by side
------------------------------

The ff_cold decks of the clean-clone CI run of commit c42f9ca (extracted
int1), run by hand twice at the same time, eight ngspice runs on the 8-core
machine and nothing else: once as CI ran them, with 70 breakpoints a clock
period, and once with only the 24 leads ahead of the phase edges, without the
windows through the latch regeneration and the adder reset ramp. The full set
gave exactly the codes of the CI run.

.. list-table::
   :header-rows: 1

   * - Transient
     - Codes, full set
     - CPU, full set (s)
     - Codes, leads alone
     - CPU, leads alone (s)
   * - -0.8 V
     - 31,870
     - 848
     - 31,870
     - 665
   * - 0 V
     - 160,341
     - 842
     - stopped at 6.212 us, 2.6 ns before pa rises
     - 331 until the stop
   * - +0.8 V
     - 288,806
     - 819
     - 288,806
     - 660
   * - +1.3 V then 0 V
     - 320,320, 160,341
     - 1,433
     - 320,320, 160,351
     - 1,172

Without the windows the transients that ran through took about 20 % less CPU,
but the 0 V run stopped with a timestep too small inside the adder reset
ramp's window, where the stop of the -1.3 V run at ff_cold had been, and the
0 V code after +1.3 V moved by 10 codes. The bench keeps the whole set.

Breakpoints at the phase edges, side by side
--------------------------------------------

The convert bench at ff_cold on the schematic, twice at the same time on
commit 5ce7ca1: once as it stands (``python3 benches/convert.py --corner
ff_cold``) and once without the breakpoints at the phase edges
(``--no-breakpoints``), which is how the bench ran before. Each run makes the
three fast conversions, the +1.3 V then 0 V pair and the model's three
loop-filter runs (those had no breakpoints on this commit in either run).
Other jobs loaded the machine throughout, alike for both.

.. list-table::
   :header-rows: 1

   * - Bench
     - Transients that stopped under the first setting
     - Run again
     - Codes of -0.8, 0, +0.8 V
     - Overrange codes
     - CPU of every ngspice run (s)
     - Wall (s)
   * - with breakpoints
     - none
     - 0
     - 31,585, 160,174, 288,735
     - 320,320, 160,146
     - 4,092
     - 1,777
   * - without
     - +0.8 V at 5.24 us, overrange at 5.07 us (and again under Gear with a 1 ns step)
     - 3
     - 31,585, 160,174, 288,735
     - 320,320, 160,146
     - 4,047
     - 3,652

Both runs give the same codes. Without the breakpoints three runs had to be
repeated and the bench took twice the wall time; with them no run stopped,
and the CPU of the two runs is within 1 %, which puts the cost of the
breakpoints about where the repeated runs were. Both CPU figures include the
loop-filter run at +0.8 V, which stopped under two settings in each.
