Recorded runs
=============

These are runs that CI does not make, or makes in a shorter form. Each section
names the command that made its figures and says whether they come from the
schematic or the extracted layout. Every CPU time is that of the installed
ngspice 45 on this project's machine, and times that are compared were
measured side by side in one run.

CI_RUN

Convert CPU time, old and new
-----------------------------

TIMING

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
     - 409
   * - tt
     - -0.76
     - -0.761751
     - -0.0875
     - 0
     - 434
   * - tt
     - -0.57
     - -0.571285
     - -0.0643
     - 0
     - 715
   * - tt
     - -0.38
     - -0.380863
     - -0.0432
     - 0
     - 1070
   * - tt
     - -0.19
     - -0.190422
     - -0.0211
     - 0
     - 981
   * - tt
     - +0.00
     - -0.000031
     - -0.0016
     - 0
     - 1078
   * - tt
     - +0.19
     - +0.190428
     - +0.0214
     - 0
     - 477
   * - tt
     - +0.38
     - +0.380869
     - +0.0434
     - 0
     - 463
   * - tt
     - +0.57
     - +0.571297
     - +0.0648
     - 0
     - 458
   * - tt
     - +0.76
     - +0.761751
     - +0.0875
     - 0
     - 441
   * - tt
     - +0.95
     - +0.951986
     - +0.0993
     - 0
     - 406
   * - ss_cold
     - -0.95
     - -0.951717
     - -0.0859
     - 0
     - 961
   * - ss_cold
     - -0.76
     - -0.761464
     - -0.0732
     - 0
     - 413
   * - ss_cold
     - -0.57
     - -0.571123
     - -0.0562
     - 0
     - 428
   * - ss_cold
     - -0.19
     - -0.190372
     - -0.0186
     - 0
     - 458

The transients of tt -0.57 V, tt -0.38 V, tt -0.19 V, tt +0.00 V, ss_cold -0.95 V stopped with a timestep too small under the first setting and ran through on a retry (Gear with a 1 ns largest step, or XSPICE's own trtol), and their CPU time holds both runs.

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
     - 458
   * - 2
     - +1.467
     - 0
     - 924
   * - 3
     - +2.572
     - 0
     - 970
   * - 4
     - -3.103
     - 0
     - 433
   * - 5
     - +0.362
     - 0
     - 462
   * - 6
     - +1.230
     - 0
     - 484
   * - 7
     - -0.144
     - 0
     - 490
   * - 8
     - -1.449
     - 0
     - 487
   * - 9
     - -1.498
     - 0
     - 757
   * - 10
     - +1.186
     - 0
     - 968
   * - 11
     - +1.873
     - 0
     - 454
   * - 12
     - +2.154
     - 0
     - 436
   * - 13
     - -2.310
     - 0
     - 435
   * - 14
     - +0.656
     - 0
     - 445
   * - 15
     - +1.573
     - 0
     - 429
   * - 16
     - -3.122
     - 0
     - 446

16 of 16 samples gave a figure: mean +0.13 mV, sigma 1.86 mV, abs(mean) + 3 sigma 5.71 mV.

The transients of sample 2, sample 3, sample 9, sample 10 stopped with a timestep too small under the first setting and ran through on a retry (Gear with a 1 ns largest step, or XSPICE's own trtol), and their CPU time holds both runs.

.. mc end
