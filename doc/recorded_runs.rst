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
