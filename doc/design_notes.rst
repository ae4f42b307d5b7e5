Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures name the deck and corner that made them, and all of them come
from schematic simulations.

Logic and cosimulation
----------------------

d_cosim output wider than 32 bits
   The shim that vlnggen compiles reads each output bit with ``1 << i`` on an
   int, so the bits above 31 of the 36-bit output vector read back as bits 0
   to 3. The build gives vlnggen a copy of the shim that shifts a 64-bit one
   (``make cosim``). Two d_cosim instances in one deck, which would have kept
   each vector below 32 bits, crash ngspice 45 in its event code, so a single
   instance with one input and one output vector is used.

vlnggen output name
   With SystemVerilog sources only, vlnggen finds no ``.v`` name to build on
   and writes a library called ``.so``. The Makefile renames it.

Applied code against counted code
   The DAC selects were a combinational rotation of the live comparator
   outputs, so every comparator edge produced a d_cosim output event. When two
   comparators resolved less than the d_cosim delay (0.1 ns) apart inside one
   accepted analog step, d_cosim called its output routine twice in one
   evaluation, and the second call cleared the first select's change. That
   unit stayed off until the logic next drove it low, 158 to 321 ns later.
   In a conversion of +0.4 V at tt (Gear, xtrtol 3) this happened five
   times and the result read +0.4325 V. ngspice printed no warning. The
   logic now loads the rotated selects and the counted code from one
   register, clocked by ``SAMPLE`` (phi_a shifted down to VDDD by
   ``level_down``), which rises after every comparator has decided. The
   selects therefore change at one edge only, and the DAC applies the counted
   code whatever the time steps. ``make cosim_loss`` keeps a small deck that
   shows the loss with ngspice 45, and the convert bench counts the phi2
   phases whose latched selects disagree with the counted code.

BUSY before DATA
   With START high for one conversion only, BUSY fell at the rise after the
   last integration cycle, one cycle before DATA loaded, so a host that read
   DATA when BUSY fell got the previous result. BUSY now stays high through
   the tail cycle and falls at the rise that loads DATA
   (``tests/logic/conversion_tb.sv``).

Converter simulation
--------------------

Operating point of the whole converter
   Gmin and source stepping fail on the latches and on the floating plates of
   the switched capacitors, and the transient operating point then fails too.
   The convert bench starts from zero with ``uic`` and ramps the supplies and
   references over 100 ns. CLK starts at 0.5 us, RST_N is released 3.5
   cycles later, and the conversion starts at the eighth clock rise.

Run time
   ngspice holds its internal step below the print step when no maximum step
   is given, so ``tran 0.1n`` forced about 1,000 points a cycle. The convert
   bench gives a 2 ns step and maximum step and lets the truncation error set
   the rest. On 1.2 us of the converter this took 7,700 time points in 90 s
   where 0.1 ns took 17,700 in 165 s (reltol 1e-3, tt).

   ngspice also cuts trtol from 7 to 1 when XSPICE devices are present, which
   the bridges and d_cosim are. ``xtrtol=7`` restores it. On 2.8 us of the
   converter (17 cycles, tt) this cut the time points from 20,535 to 5,349
   with trapezoidal integration, and the time from 177 s to 80 s. With
   xtrtol 5 and 7, and with Gear and xtrtol 7, the transients stopped with a
   timestep too small at the phi1 and strobe edges, within 1 to 11 us. With
   trapezoidal integration and ``xtrtol=3`` the same decks ran through, so the
   convert bench uses that.

Side-by-side transients
   One fast conversion with its start-up takes 8 to 10 CPU minutes on the
   installed ngspice (``cpu_s`` of the convert bench), and a transient holding
   three conversions would take over half an hour a corner. The convert bench
   runs each input in its own transient, side by side, and each transient
   holds one conversion after the start-up. ``--one-transient`` keeps the
   back-to-back run for hand use. Earlier figures of a faster ngspice build
   were dropped, because no clean machine has that build.

d_cosim output delay
   d_cosim cannot undo a time step, and it cuts a step back when an output
   falls due inside it. A 5 ns output delay was tried to keep that from
   happening. The 0 V conversion at tt then read 21 mV high: its code
   sequence held the 4, 2, 5, 3 limit cycle but for one burst of 5, 5, 5, 1
   in the eighth cycle. With a 0.1 ns delay the same conversion gave exactly
   the ideal code. The burst fits the loss described under "Applied code
   against counted code": with a 5 ns delay, two comparator edges fall within
   the delay far more often. Since the selects change at the sample edge
   only, the delay no longer matters to the code, and the bench keeps 0.1 ns.

Transients that stop
   Converter transients stopped with "timestep too small; cause unrecorded",
   mostly at ff_cold, on the strobe and pa edges. Four causes were found in
   the circuit and mended: the bias kick node, the phase generator's enable
   feedback, the common mode in the integrators' reset, and the adder plates
   driven below ground at start-up (see their own entries). The stops that
   remain have a cause outside the circuit. ``set ngdebug`` reports
   "non-convergence, node vrefp is nan", and a run with floating-point
   exceptions trapped (``feenableexcept(FE_INVALID)`` preloaded into
   ngspice under gdb) stops in the PSP 103 OSDI model's ``eval`` on the log of
   a negative number (-7.79), within 10 ns of the stop. One Newton iterate
   drives a device outside the region where the model is defined, the
   solution becomes NaN, and every shorter step then starts from the NaN, so
   the step falls to 2.5e-21 s. Which instance does it was not found. Any
   change to the step sequence moves the stop: KLU, a 1 ns largest step,
   ideal resistors in place of rppd in any one block, and wire loads on the
   comparators' latch nodes each cleared one stop and left others, and
   tightening trtol to 1 or halving the largest step did not clear them all.
   A stopped transient is therefore run again with Gear and a 1 ns largest
   step, then with XSPICE's own trtol of 1, neither looser than the first
   setting. The convert bench prints ``retried_transients``, the row
   runs_through holds it at 0, and that row stands in ``signoff/pending``
   with the model's NaN as its reason. In CI the same transients stop every
   time: all three at ff_cold, 0.8 V at ss_cold (9.48 us) and 0.8 V at tt
   (0.83 us), and each ran through on Gear.
   In the sweep and mismatch records of a later version the twelve stops fell
   between 1.6 and 12.2 us, after the integrators were back at the common
   mode, and none while the power-up tie held them at a rail (see
   "Integrators at a rail during the power-up tie"), so a change to the tie
   would not remove them.

Steps across a fast edge
   The NaN above is where a diverging Newton solve ends, not where it
   starts. PSP 103 has no limiting and ngspice forces at least 100 Newton
   passes, so a solve that starts to diverge runs to 1e3 V and more before
   the model takes the log of a negative number, and each shorter retry
   starts from that iterate. The solve starts to diverge where one step is
   too long for a fast event. Two such events were found. A comparator latch
   regenerating under a trapezoidal step of more than about twice its time
   constant reverses its decision. The adder reset edge comes from a ramp
   inside phase_gen, which is no breakpoint, and a 2 ns step jumped it. The
   -1.3 V overrange run at ff_cold (first setting) stopped at 7.678 us, 16 ns
   after a CLK rise, with the ramp at 1.5 V, ramp_b falling through 2.9 V
   and the last two steps at the 2 ns limit.
   The convert bench now runs the phase_gen deck at its own corner first and
   reads the time of every phase edge after the CLK rise from it. It then
   adds a source that loads nothing and whose corners, repeated every clock
   period, put breakpoints 0.5 and 0.2 ns ahead of each edge, every 0.2 ns
   from 4 ns before to 1 ns after the adder reset edge, where the ramp's
   inner edges fall, and every 0.2 ns for 4 ns after the strobe. After each
   breakpoint ngspice restarts with a first-order step of a tenth of the
   spacing, so the step stays below 0.1 ns through the regeneration. No
   tolerance is loosened, and ``--no-breakpoints`` runs the bench as it was.

Overrange
   An input of +1.3 V followed by 0 V stopped the convert transient at ff_cold
   at 7.03 us, in the overrange conversion (breakpoints in place, schematic).
   Both integrators had railed (x1p 3.38 V, x1n 0 V, x2 at the rails), the
   second OTA had left its loop, and its summing node had walked to -0.30 V,
   with the node of Cf2 0.38 V below ground. At tt the same run went
   through, with a refresh cap of the first CMFB 0.37 V past VDDA. A pair of
   diode-connected nmos (2/0.5 um) now sits across each of Cf1 and Cf2. It
   conducts from about 0.8 V, while a conversion in range moves each output
   by some 0.2 V, so both OTAs stay in their loops past full scale. The run
   at ff_cold then went through, x1 and x2 stopped at 0.72 and 2.34 V, both
   summing nodes stayed between 1.39 and 1.48 V, and the largest excursion
   was the level shifter's inner node, 0.28 V below ground at a select edge
   (it dips by the same amount in range). A reset on a stuck code was not
   used, because the code is 7 in 13 of 14 cycles at +0.98 V.

Start-up kick on cmrstb at the high-supply crossing
   After the phase drivers were widened (the entry on the second integrator's
   leak on the extracted int1), ``scripts/crossings.py`` on the drawn cells of
   commit c42f9ca's circuit gave a start-up excursion of 0.328 V at
   ss_cold_hv (ss, -40 C, VDDA 3.6 V), against 0.3 V. The node is cmrstb, the
   output of the cmrst level shifter that gates the OTAs' power-up hold
   switches, 0.328 V above VDDA 3.3 ns after the CLK rise that starts I0. In
   the drawn int1 its track takes 27 fF from the p1 track. The other three
   crossings and the four sign-off corners stay within 0.28 V. The case is the
   row ``startup_excursion_hv``, not met and listed in ``signoff/pending``;
   the track's spacing or the shifter's output stage is still to be mended.

Select edges during the supply ramp
   The convert bench at tt on commit eb4c15c counted 7 select edges in phi2,
   all at 60.5 ns in the -0.8 V transient, one on each latch, while VDDA was
   still ramping and 0.44 us before CLK started. The bridges compare each
   node with thresholds of the final VDDA, and the idle phase generator's p2d
   read high as it rose with the supply. No phase runs then, so the count now
   starts at the first CLK rise. Every edge after it is counted as before, and
   the same run then gives 0.

Select latch node past the rails, drawn
   In the sign-off run of commit e5290ba, the +1.3 V overrange transient on
   the extracted int1 put the select latch node hb3 of int1_switches 0.40 V
   past the rails at ff_cold and 0.34 V at ss_hot, over the 0.3 V of the
   overrange_excursion row, while the schematic stayed within 0.28 V. That
   run's own overrange decks, run again by hand with every node saved, place
   the peak at 1.334 us (ff_cold), in phi1, where the selects of all seven
   units rise together for the first time after reset. sel3 rises in about
   0.2 ns, faster than the minimum inverter xla3/xlap3 turns over, and hb3,
   still high, was lifted to 4.00 V before it fell. The router had placed the
   column of hb3 0.6 um from the column of lat3 and 0.7 um from the select pin
   sel3, over the 43 um between the channels, so the extracted hb3 took
   8.1 fF from lat3 and 5.6 fF from sel3. Units 1 and 6 had the same
   arrangement (8.2 fF from lat), and their hb nodes came next (0.37 and
   0.34 V at ff_cold). In units 2 and 4, hb took 1.0 and 1.8 fF from lat.

   Each unit's lat column now sits 1.2 um left of its select pin and its hb
   column 1.2 um right, and the hold column keeps at least 1.2 um from hb.
   Every hb takes 1.1 fF from its lat and 2.5 fF from its select. A first
   placement with hb on the left moved the lat tracks out from between the
   p1 and p1b tracks, which run the width of the cell. p1b then took 73
   instead of 52 fF from p1 and rose 0.30 V past VDDA at ff_cold at every
   phi1 edge, so the lat tracks must stay where they separate the two.

   The figures below come from the sign-off run's overrange decks for
   ff_cold and ss_hot, once as they were and once with int1 extracted from
   commit 23eb30f by ``signoff extract``. Each excursion is the largest of
   the node after the supply ramp.

   .. list-table::
      :header-rows: 1

      * - Node
        - ff_cold, before (V)
        - ff_cold, after (V)
        - ss_hot, before (V)
        - ss_hot, after (V)
      * - hb3 (above VDDA)
        - 0.398
        - 0.142
        - 0.336
        - 0.118
      * - hb1
        - 0.373
        - 0.153
        - 0.312
        - 0.121
      * - hb6
        - 0.344
        - 0.130
        - 0.297
        - 0.108
      * - hb2
        - 0.329
        - 0.152
        - 0.266
        - 0.126
      * - hb5
        - 0.317
        - 0.144
        - 0.258
        - 0.119
      * - hb0
        - 0.314
        - 0.139
        - 0.265
        - 0.115
      * - hb4
        - 0.248
        - 0.149
        - 0.202
        - 0.123
      * - Largest of any node
        - 0.398 (hb3)
        - 0.295 (sel4)
        - 0.336 (hb3)
        - 0.247 (xlclk.x)

   Both corners give the code 320,320 for +1.3 V before and after. The 0 V
   conversion after it gives 160,435 and 160,437 at ff_cold, and 160,408 and
   160,409 at ss_hot. At ff_cold, 0 V converted alone on the mended int1 also
   gives 160,437, so the recovery is 0 % FS. At ss_hot the conversion alone
   was not run again, and against the sign-off run's 160,408 the recovery is
   0.0003 % FS. The start-up bench on the mended int1 at ff_cold gives the
   same excursion as before, 0.278 V on xlrst.x, and the settling row of
   ``signoff/int1.toml`` moves by at most 0.02 ns.

   The level shifters' inner nodes (xlclk.x, xlrst.x, xlcmrst.x and xlsel0.x
   to xlsel6.x) dip 0.26 to 0.28 V below ground at ff_cold, as on the
   schematic, and are unchanged within 10 mV. The select lines sel0, sel2,
   sel3 and sel4 rise 0.26 to 0.30 V past VDDA at ff_cold when a
   neighbouring select rises, against 0.22 to 0.27 V before, and lat3 and
   lat4 follow them through the open latch to 0.26 V. Each select takes 15
   to 17 fF from the next one in int1's own select tracks, and it lost 3 to
   6 fF of its load to hb and hold of its own unit, which stay still at that
   edge, so the same kick now lifts it further. Spacing or shielding the
   select tracks in int1 would mend that, and it is not made yet. At ss_hot
   no node goes more than 0.25 V past a rail.

   The sign-off run had also made the overrange transient at tt and
   ss_cold, whose figures its bench left unprinted when another of its runs
   failed. There hb3 reached 0.380 V (tt) and 0.335 V (ss_cold) before, and
   every hb stays within 0.150 V on the mended int1. The largest excursion
   at tt is then 0.284 V on xlrst.x, as before, the selects rise up to
   0.274 V past VDDA (0.244 V before), and the 0 V conversion gives 160,419
   against 160,417 alone in the sign-off run (0.0006 % FS). At ss_cold the
   largest is 0.252 V on xlsel6.x, and the 0 V conversion gives 160,382, as
   alone in the sign-off run.

Adder plates below ground at start-up
   With CLK running during the 100 ns supply ramp, the first integrator's
   outputs were still at 0 V when the first strobes came. The comparators'
   kickback then pulled both adder sums down by 0.5 V, and with them the
   floating integrator plates, to -0.52 V at ff_cold, which stopped the
   transient at 185 ns. The convert bench now starts CLK 0.4 us after the
   ramp. The kickback itself, 0.5 V of common mode on yp and yn at ff_cold,
   cancels in the decision and was left as it is.

Offset over budget
   The first cut's whole-converter run gave an offset sigma of 4.3 mV on 17
   samples, against the 2 mV of the plan. Each device group's share of the
   first integrator's offset was then simulated: a DC source at the group's
   Pelgrom sigma in series with one gate, and separately each device 3 nm
   longer (the kit's length sigma), added in quadrature, a pair counting
   sqrt(2) of one device. The groups add up to the Monte Carlo sigma of the
   offset bench (2.62 against 2.52 mV before, 1.46 against 1.44 mV after).

   .. list-table::
      :header-rows: 1

      * - Group
        - Before
        - After the resize
      * - Input pair
        - 1.76 mV (45 %)
        - 1.09 mV (56 %)
      * - Folding sinks
        - 1.63 mV (39 %)
        - 0.82 mV (31 %)
      * - PMOS sources
        - 0.95 mV (13 %)
        - 0.46 mV (10 %)
      * - Common-mode injectors
        - 0.41 mV (2.4 %)
        - 0.20 mV (1.9 %)
      * - NMOS cascodes
        - 0.11 mV
        - 0.06 mV
      * - Top-plate switches
        - 0.08 mV
        - 0.08 mV
      * - PMOS cascodes
        - 0.03 mV
        - not rerun
      * - Class-AB and output devices
        - below 0.01 mV
        - not rerun

   The sinks became 144/4 um, the PMOS bias family 2 um long, the injectors
   20/2 um, and the input pair 75/0.9 um, because its 3 nm length spread
   moved the offset as much as its threshold mismatch (0.88 mV a device at
   0.6 um). Every W/L and current stayed. The offset bench (first integrator
   alone, 20 samples at tt, schematic) went from a mean of -0.47 mV and a
   sigma of 2.52 mV (abs(mean) + 3 sigma 8.05 mV) to -0.20 mV and 1.53 mV
   (4.78 mV). The whole-converter run of ``make mc`` is in
   ``doc/recorded_runs.rst``.

Offset bench operating point
   In one mismatch sample the first integrator's operating point failed with
   the reset closed. The offset deck gives ``.nodeset`` guesses, never
   initial conditions.

Bias start-up record under signoff
   The bias_startup deck wrote its record to ``$SIGNOFF_DIR``, which the
   hand-run script sets but signoff does not give to a plain deck, so the row
   gave no value under ``signoff sim``. The deck now writes into its own run
   folder, where the post script finds it.

Start-up bench wiring
   The first startup deck connected the logic's buffers with their ports
   swapped (sg13g2_buf_1 takes its output first), so CM_RST and int_rst
   never fell. It now follows convert's wiring.

Start-up transient that stopped at ff_cold
   Under Gear with reltol 1e-3 the startup transient at ff_cold stopped
   with a timestep too small at vdda: at the first CLK edge (501.9 ns) with
   a largest step of 2 ns and both output stages held off, and at 1.66 us
   with a largest step of 1 ns and the OTAs' present hold. Gear with reltol
   1e-4 ran through both but took 66 to 80 s of CPU. The deck now uses the
   trapezoidal rule with reltol 1e-3 and 2 ns, as convert does, which ran
   through both in 24 to 26 s and agreed with the reltol 1e-4 runs within
   1.5 mV of common mode and 0.02 V of excursion.

Device voltages from the raw file
   The saved internal nodes of the PSP model (``#di``, ``#si``, ``#gp``,
   ``#bi``) read a few millivolts while their terminals sat at volts, so
   they are no measure of a device's voltages. The startup post script takes
   each hv device's drain, gate, source and bulk from ngspice's expanded
   listing, and leaves the models' own nodes out of the rails' check.

Bridge thresholds
   The bridges from the comparators and the clock into d_cosim first had no
   hysteresis. They now switch at 40 % and 60 % of VDDD and read a node in
   between as unknown, which d_cosim ignores, so the logic keeps the last
   settled level. The select-edge count keeps the last settled level too, so
   one edge through the unknown band counts once (``tests/test_events.py``).

DAC driver size
   The first DAC driver gated each reference switch with its own NAND or NOR,
   32 transistors a unit. A reference mux that follows the latched select,
   behind one phi2d transmission gate a side, does the same with 20, because
   the mux only moves while the phi2d gate is open. The mux and gate were
   widened to 8 um (pmos) and 4 um (nmos) to keep the series resistance at
   2.2 kohm (vrefp) and 1.0 kohm (vrefn) at tt.

Integrator OTAs
---------------

Mirror ratios
   A 1 um wide diode mirrored into 4.5 um fingers moved the ratio by 40 %
   (12.7 at tt, 9.6 at ss_cold) through the narrow-width effect. Each mirror
   family now uses one finger width, which keeps the ratio within about 1 %.

PMOS cascodes in triode
   The cascode bias diode (0.5/3 um) was far too weak and left 0.06 V across
   the cascodes, so the gain was 76 dB. A 1/1.2 um diode with the PMOS
   sources at 1 uA/um fixed it.

First-stage gain
   The first common-mode injector had its source on the folding node and
   loaded it with 1/gm, which held the first-stage gain at 84. cmc now drives
   an NMOS whose PMOS mirror injects the current, and with 2 um sinks and a
   0.6 um output NMOS the DC gain is about 100 dB.

Quiescent current
   The class-AB replicas set 63 uA a side where 50 uA was meant, and the cell
   drew 368 uA. The floating-NMOS replica now runs at half density.

Phase margin after the output cut
   The lower output current cost about 9 degrees. Rz was raised from 1.5 to
   3.9 kohm, which gave back 77 to 78 degrees in phi2.

Operating point of the loop benches
   Without nodesets the operating point landed with the outputs at 0 V, and
   in reset every stepping method failed. Nodesets on the OTA's inner nodes
   fixed both.
   With the bias cell in the bench and the redrawn OTA extracted, ota_loop
   at ff_cold again lost the operating point in reset in phi1, which it
   started from the phi2 solution: gmin and source stepping failed and the
   transient operating point stopped with a timestep too small. The
   schematic OTA converged from the same guesses, and more iterations and
   steps did not help. ota_loop now returns to the operating point with
   every phase low before each configuration and solves with KLU, and the
   bias cell's core has nodesets near its ff_cold values. KLU with the first
   nodesets, and Sparse with the new ones, still failed.

Common-mode return ratio at 180 degrees
   Broken at cmc, the common-mode loop also saw the positive path through the
   input pair's tail, so its return ratio started at 180 degrees. The loop is
   broken at the outputs, which see every common-mode path.

CMFB start
   cmc has no DC path, so a transient that starts from zero left it at 0 V,
   and every bench forced it to 0.8 V. cmfb and cmfb2 now tie cmc to vbcm
   while CM_RST is high, and no bench sets an initial condition. CM_RST
   follows the logic's own reset, so it acts at power-up and never during a
   conversion. Tied to the integrators' rst instead, a plain switch
   (1/0.45 um) broke the common-mode loop in the two reset cycles of every
   conversion: the first integrator's outputs went to 3.3 V and the second's
   to 0 V, and took two integration cycles to come back. A weaker tie of
   about 200 kohm held the common mode at tt but not at ff_cold, where the
   outputs again sat at 3.6 V through reset and pushed the top plates to
   4.1 V. The tie is still about 200 kohm. A long switch gave that
   resistance first, but its channel charge drove vbcm to -0.7 V at each
   release at ff_cold, so a minimum switch now sits in series with a 0.5/10
   um channel that is always on.

vbcm disturbed by the refresh caps
   In phi2 the refresh caps connect to vbcm with the charge that the output
   common mode left on them. During start-up at ff_cold this pulled the
   replica diode's node to -0.7 V. A 0.5 pF cap (0.25 pF in cmfb2) now holds
   vbcm.

Integrators at a rail during the power-up tie
   The convert bench at tt showed both integrators' outputs at 3.3 V from
   the first clock edge until CM_RST fell, and the model's loop-filter runs
   showed them at ground at ff_cold, because the tie of cmc to vbcm alone
   leaves the common mode open loop. While CM_RST is high, each OTA's output
   stage is now turned off and two 0.5/0.45 um switches in cmfb and cmfb2
   hold the outputs at vcm. The summing nodes follow through the
   integrators' own reset switches, which int_rst holds closed throughout
   the logic's reset, so no further switch is needed. cmc stays tied to
   vbcm, so the sense caps start charged to vcm - vbcm. Off, the hold
   switches load each output with the junction of one minimum device. The
   startup bench prints each output common mode at the first I0 strobe, the
   largest excursion beyond the rails, the largest hv device voltage and the
   currents from VDDA and VCM while held.

Output stage held against the class-AB bias
   The first startup run at tt, with the OTAs' hold switches alone, left xa
   at 0.58 V and ya at 0.25 V while held, so both output devices conducted
   and the outputs sat at 3.29 V. The outputs then drove 0.3 mA into the
   cmfb hold switches and VCM, and VDDA gave 2.0 mA. The floating class-AB
   pair stays on between xa and ya, and it is far stronger than the 1 um
   switches that pull xa up and ya down. Two more switches per OTA, abp to
   vdda (pmos, gate holdb) and abn to vssa (nmos, gate hold), turn the
   floating pair off. Hand runs of the startup deck with these switches in
   both OTAs held the outputs at vcm at all four corners, with 420 to 543 uA
   from VDDA and 0.09 to 0.15 uA from VCM while held, and each output common
   mode within 59 mV of VCM at the first I0 strobe. Both OTAs now carry
   them (xhabp, xhabn).

Tie node above VDDA during the ramp
   The node between cmfb's tie switch and its 0.5/10 um channel had only
   junctions on it. In the startup run at tt it rose 0.36 V above VDDA
   26 ns into the supply ramp, carried by the long channel's gate charge,
   and the same node in cmfb2 rose 0.34 V. A 50 fF cap from the node to
   vssa (xctie) now holds it below VDDA. In the drawn cmfb the cap sits
   over the device rows, which carry no Metal5, so the cell keeps its size.

Bias outputs above VDDA during the ramp
   With the 100 ns ramp of the converter's sequence, the comparators' bias
   outputs (ib_cmp0 to ib_cmp6) rose 0.31 V above VDDA 70 ns into the ramp
   at tt in the first startup deck, while the bias core started. Each 8/8 um
   output pmos couples its gate's swing into its drain, and the deck loaded
   each output with the comparator's 2/2 um diode alone. With the
   comparator's 1/4 um mirror gate added, as in the comparator, the outputs
   rise 0.19 to 0.29 V above VDDA (ss_hot, tt and ff_cold).

Phase generator stack node below ground
   In the startup runs at ss_hot and ff_cold the node between the series
   nmos of the adder reset's NAND in phase_gen (stack_a) fell 0.24 to
   0.32 V below ground once a cycle, during conversions as well as at
   power-up. The node floated whenever the clock was low, and ramp_done
   falling in phi2 pulled it down through the gate overlap. Putting ramp_done
   on top moved the problem: the start-up bench at ss, -40 C, VDDA 3.6 V then
   left the node 0.82 V above VDDA during the supply ramp. The clock device
   is back on top, and a minimum nmos driven by the inverted clock holds the
   node at ground while the clock is low, when the device above it is off, so
   the node never floats. In the phase_gen deck the node then stays within
   44 mV of ground after the first cycle at ff_cold, and strobe_to_pa_ns and
   nonoverlap_ns are unchanged (15.72 and 1.25 ns).

Bias track beside a phase track
   In the drawn int1 the OTA's bias track ib lay beside p2b in the channel
   and took 27 fF from it, and cmc took 3.1 fF from p2b, so every phi2 edge
   kicked the OTA's bias and its common-mode control. The start-up bench on
   the extracted int1 then found x1's common mode 99 mV from VCM at the first
   I0 strobe at ss_hot, settling near 150 mV, against 24 mV on the schematic.
   The bias tracks now lie next to vssa in the order vbcm, cmc, ib, with the
   decoupled vbcm facing the phase tracks across a 1.5 um gap. ib then takes
   3.1 fF from p2b, and the common mode at the first I0 strobe reads 7 to 44 mV
   at the four corners (extracted int1).

Start-up bench ramp
   Over the converter bench's 100 ns supply ramp, the bias core's start pulled
   the comparators' bias outputs 0.30 V below ground at ff_cold through the
   output mirrors' gate overlap, the largest excursion of the bench. The
   start-up bench now ramps its supplies over 1 us (the bias row's ramp is
   10 us), and the outputs then stay within the rails.

Loop bench operating points
   With the limiters and the drawn bias tracks, ota_loop lost its operating
   point at ff_cold (singular matrix at the bias cell's kick_top, then every
   gmin and source step and the transient operating point failed), and at
   ss, -40 C with bcs passives (a singular matrix at the CMFB's tie and
   refresh nodes). The noise deck failed the same way at ff_cold. A guess for
   kick_top and the tie node cleared ff_cold. A 1 Tohm shunt on every node
   (``rshunt``), a thousandth of the gigaohm DC paths that these decks already
   carry and noiseless, cleared the rest. The four corners' margins moved by
   less than 0.1 degree with it.

Settling that moved with the operating-point guesses
   The drawn int1's settling at ss_hot read 51.13 ns with the operating-point
   guesses written as VDDA less a drop and 51.85 ns with the same guesses as
   numbers for VDDA 3.3 V, so the figure hung on which operating point the
   run started from. The settle decks released the power-up tie after the
   first cycle and measured the step after three reset cycles, while the
   common-mode transient that the tie leaves (see above) had not died out.
   With six reset cycles both sets of guesses give 51.67 and 51.68 ns (hand
   runs of the extracted deck at ss_hot), and both settle decks now run six.
   The guesses under the extracted cell's flat names were dropped, because
   signoff gives the hierarchical guesses those names itself.

Drawn OTA phase margin
   The first drawing cost 15 degrees at tt (61.5 to 46.7) through long
   interleaved tracks on the folding and class-AB nodes. The non-critical
   pairs were split, the tracks spaced, the fingers made fewer and taller,
   the pair placed beside the sinks, and Rz raised from 3.9 to 4.7 kohm,
   which gives 60.0 degrees at tt with the extracted OTA (ota_loop, worst
   case reset in phi2).

Drawn OTA's loop below 10 kHz
   The extracted loops in phi1 and phi2 turned a full circle in phase below
   1 kHz, so the post script read their margins as 429 and 433 degrees
   (ota_loop, ff_cold at 85 C and VDDA 3.0 V) and took the lowest of the four
   configurations without noticing. The output wiring was not mirrored
   (outn to yb 3.9 fF against outp to ya 1.0 fF), but mirroring it did not
   remove the turn. The cause was the bottom-edge pins: each input's pin
   column ran 2 um from the output that follows it in phase (inp to outp
   0.68 fF, inp to outn 0.16 fF). With the OTA's low-frequency gain this
   small positive path closes a local loop above unity, which puts
   right-half-plane poles into the return ratio. The inputs' pins were
   exchanged, so each now runs beside the output that it drives in inverse
   (inp to outn 0.79 fF, inp to outp 0.05 fF), and the right half of the
   cell is drawn as the mirror image of the left (drains and sources
   exchanged, capacitor straps on the outer sides, mirrored columns, both
   nets of a pair on one track). outp to ya and outn to yb are now 2.87 and
   2.89 fF. phase_margin fails on a margin outside 0 to 180 degrees, and the
   post script prints every configuration's margin.

Drawn OTA at ff, 85 C, VDDA 3.0 V
   The extracted OTA had 51.07 degrees in reset and phi2 at this crossing on
   an ideal 5 uA. The bias cell gives 6.42 uA there, and with its current
   and the mirrored wiring the margin was 52.99 degrees. Reset switches
   across Cf1 four times wider lowered it to 50.51 degrees, because the
   switch resistance in series with the summing-node capacitance is a zero
   of this loop, not a pole as in the second integrator. Rz raised from
   4.7 to 6.2 kohm gives 60.55 degrees, and the row phase_margin_ff_hot
   keeps the case. The loop benches take ib from the bias cell.

Second OTA at ff, 85 C, VDDA 3.0 V
   At this crossing the second OTA's reset loop in phi2 had 54.1 degrees,
   because its minimum reset switch across Cf2 is most resistive there while
   the OTA is fastest. Reset switches four times wider give 57.0 degrees, and
   a row of the project's configuration keeps the case.

Switch kick in the settling window
   The final value was first read at the 90 % point of the phi2 fall, after
   the switches had begun to kick the output by 4 mV. The window now ends
   0.5 ns before phi2 starts to fall.

Quantizer
---------

Preamplifier gain
   The first input pair (6/1.5 um) gave 12.2 dB, so the latch and load
   offsets referred too strongly to the input. A 12/0.75 um pair with 10 um
   long loads gives 18.3 dB, for 31 fF a input and 12 MHz of bandwidth.

Input pairs at the outer thresholds
   Pairing inp with inn and refp with refn puts up to 92 mV across each pair
   and takes most of its gm. Each input is paired with its own reference
   instead, so both pairs stay near balance at every threshold.

Comparator current
   The half-width NMOS mirror gave 2.8 uA, not 2.5 uA, and the comparator drew
   15.0 uA at tt. Tails narrowed from 2 to 1.8 um bring it to 13.9 uA
   (comparator bench, tt).

Comparator size
   The first comparator had 40 transistors, and seven of them were a third
   of the converter's. The second has 28. A StrongARM with NMOS inputs is
   clocked by the strobe itself, and a keeper on VDDD, written by two PMOS
   from the latch outputs, replaces the buffers, the SR latch and the output
   inverter. Its decision takes 4.2 ns at ss_hot and its offset sigma on 20
   seeds is 3.54 mV, against 2.1 ns and 4.22 mV for the first one.

Comparator with NMOS preamplifier
   With NMOS inputs the 1/10 um PMOS loads could not carry 5 uA and the
   decision took 18.6 ns, and hv NMOS match worse (7 mV um against 4.5). The
   preamplifier kept its PMOS inputs.

Merged preamplifier tails
   One tail for both pairs stops each pair's source from following its input
   and raised the input capacitance from 31 to 44 fF. The two tails stayed.

Floating latch drains
   Without their resets the StrongARM's input drains float while the strobe
   is low, and ngspice's evaluation time at ss_cold tripled. The resets
   stayed, and the cross-coupled preamplifier loads were dropped instead.

Ladder span
   The measured adder attenuation was 0.1032 where 0.1019 was estimated, so
   the thresholds were 2 % low. The ladder unit was retuned and the span now
   reads 0.997 of its ideal value (quantizer bench, tt).

Bias, phases and level shifters
-------------------------------

Bias start in a high-current state
   The first sizing put mn2 in triode because the PMOS was too weak for the
   current that the resistor set. The NMOS pair was widened and the resistor
   lengthened.

Bias supply sensitivity
   The outputs moved 3 to 4 % over VDDA 3.0 to 3.6 V. Doubled channel lengths
   (PMOS 8 um, NMOS 4 um) bring it to 1.5 to 1.8 %.

Phase generator sized for 1 pF
   The first phase generator drove 1 pF on each of its 12 outputs and drew
   about 300 uA, twice the budget of the phases, level shifters and switch
   drivers together. With the real switch-gate loads in its bench it was
   resized from 86 to 45 transistors and draws 31.8 uA at tt (phase_gen
   bench). Each phase is now a NAND and a chain of four inverters, so a
   phase, its complement, its delayed copy and the delayed complement always
   switch in that order.

Non-overlap
   Feeding p2db straight back to the phi1 NAND left 0.53 ns between the
   phases at tt. Slow feedback inverters (0.5/3 um) set the gap to 1.3 ns at
   ff_cold and 1.9 ns at tt. With 4 um the ``uic`` start stopped at ss_cold
   with a timestep too small.

Feedback nodes past the rails
   With only wiring on fb1 and fb2, the gate charge of the 0.5/3 um feedback
   inverters kicked both nodes 0.7 V past the rails at every p1d and p2d
   edge (4.38 V and -0.69 V at ff_cold), and the forward-biased junctions
   stopped converter transients with a timestep too small, for example at
   688 ns in a conversion of +0.65 V at ff_cold. A 15 fF cap on each node
   with 0.5/1.5 um inverters gives the same gaps (1.24 ns at ff_cold, 2.95 ns
   at ss_hot, against 1.32 and 2.81 ns) and keeps both nodes within 0.13 V of
   the rails (phase_gen bench).

Bias kick node at -10 V
   The start-up pull-up is two 0.5/40 um PMOS in series. As they turn on in
   a 100 ns supply ramp, each channel draws about 60 fC of inversion charge
   from its ends, and the bare midpoint went to -10 V at ff_cold (-12 V in a
   two-device test deck, 0 V with 5 um channels). kick stayed low, so the
   core waited for leakage, and the transient later stopped with a timestep
   too small. A 100 fF cap from each node to vdda holds both nodes at the
   supply as it ramps and raises kick at once. The bias_startup bench still
   reads 0 us at every corner.

Adder reset delay
   pa came 12.3 ns after the strobe at ff_cold, short of the 15 ns that the
   timing needs. The ramp capacitor was raised to 170 fF.

rppd in the adder reset ramp
   Converter transients stopped with "timestep too small" while the pa ramp
   was being charged through rppd, at the start of the charge and where the
   ramp crossed the inverter threshold (seen at tt with trapezoidal and with
   Gear integration). The same transient with an ideal resistor in its place
   ran on. A 0.5/4 um PMOS with its gate at ground now charges the ramp. The
   delay moves more with the MOS corner and is 15.7 ns at ff_cold, 26.1 ns at
   tt and 41.9 ns at ss_hot (phase_gen bench), inside phi1 at every corner.

Level shifter fall delay
   The fall delay reached 3.8 ns at ss, -40 C, VDDA 3.6 V and VDDD 1.08 V
   because the input device fights a fully-on PMOS. Input devices widened to
   5 um give 2.2 ns.

Behavioural model
-----------------

Input gain of the converter
   The transistor conversions read about 0.23 % of full scale more gain than
   the input (tt, fast, -0.8 and +0.8 V). The model's first cut fitted the
   first integrator alone, with ideal phase sources, references through
   50 ohm and no ladder, and found an input gain of 1.00002, so it missed the
   transistor codes by 0.1 % FS. Two effects were missing. The ladder draws
   its current through the references' 10 ohm source resistance, which
   shrinks VREFP - VREFN by 0.1 % (the same fit with the ladder gave 1.00104).
   The converter's own level shifter and phase generator add the other
   0.12 % (1.00225). The model bench therefore runs the loop filter open loop
   with the clock through level_up and phase_gen, the quantizer with its
   ladder, and the convert bench's source resistances. At tt its codes then
   came within 0.011 % FS of the codes of the last CI run.

Adder weights
   The model took its adder weights from the integrators' gains (2/b1 and
   1/(b1 b2)), so a wrong adder capacitor would not have moved any model
   figure. The bench now fits the adder's sum against the input and both
   integrator outputs, and the thresholds are the ladder's taps over the
   adder's fitted scale. Swapping the x1 and x2 capacitors drops the precise
   SNDR at ss_hot from about 89 to 57 dB (``tests/faults/adder_swapped_weights.patch``).

Select latches in a static phi2 operating point
   For the .noise decks the phases are held at DC. Gmin stepping did not hold
   the bistable select latches, which ended at 0 V, so the units sat on the
   wrong reference. A noiseless 100 ohm from each latch node to its select
   fixes the state and carries no current once it is right, and the deck
   checks that the bottom plates sit at VREFP and VREFN.

Noise of DC paths
   A 1 Gohm resistor across Cf, which gives the .noise operating point a DC
   path, added its own kT/Cf below 100 Hz. Every such resistor has
   ``noisy=0``.

Loop filter runs that stopped at ff_cold
   In CI the model's loop-filter run at 0 V and ff_cold stopped with a
   timestep too small under all three of its settings, in the model bench and
   in the convert bench alike, and a hand run of the same bench did the same.
   The runs started from zero with the supplies switched on at once and CLK
   20 ns later, and stopped at 186, 512 and 674 ns, in the reset cycles, with
   "trouble with node vrefp". A run of the stopped deck that saved every node
   showed why: held by the power-up tie with CLK stopped, both integrators'
   common mode has no loop, and their outputs drift to ground within 200 ns
   at ff_cold; the comparators' kickback at each strobe then pushes the
   adder plates to -0.23 V, and the run stopped on such a strobe. A ramp of
   100 ns and CLK 0.4 us later, as in the convert bench, left two of the
   three runs stopping (666 and 992 ns, again on strobes with the outputs at
   ground). The runs now release the tie at 140 ns and start CLK at 150 ns.
   The first integrator still falls to ground within two cycles, but it
   comes back to the common mode in the last of the five reset cycles, before
   rst is released, so every fitted step starts from the common mode. At ff_cold
   none of the three runs then stopped, and the fitted gain error moved from
   0.3183 to 0.3161 %, the offset from -0.503 to -0.500 mV and the SNDR by
   under 0.01 dB (hand runs of ``signoff sim ... model --corner ff_cold`` on
   the extracted int1). A run that still stops is run again under a setting
   no looser, as before.
   With the power-up hold that keeps the outputs at VCM, releasing it before
   the first clock edge became the trouble: the phases then started on the
   integrators' release transient, the adder plates went 0.5 V below ground
   at the first edge and the run at -0.8 V and ff_cold stopped 2.6 ns after
   it. The runs now start CLK at 150 ns and release the hold two clock rises
   later, as the converter's logic does, and take the convert bench's
   breakpoints at the phase edges.

Noise that the model filtered away
   The model injected the first integrator's .noise figure as white noise on
   each sample and dropped the spectrum below 10 kHz, so the three-stage
   filter cut all of it by about 21 dB. Flicker noise that hardly moves within
   a conversion passes that filter almost as it comes, because nothing in the
   loop chops or double-samples it. The .noise band now starts at 1 kHz, and
   the referred spectrum of both phases is split at half the clock. The part
   above folds into every sample as white noise, and the part below becomes
   one seeded sequence over the whole record (every cycle of every
   conversion, reset cycles included), carried on as 1/f below 1 kHz. The
   second integrator's and the adder's kT/C and the latch's kT/C over the
   preamplifier gain were added as hand estimates, and each comparator now
   draws its own noise. On the fits and .noise runs of the model bench at
   ss_hot (schematic, bias cell), evaluated by hand because the bench stops
   on leak2 (see the next entry), the precise SNDR is 84.0 dB against
   88.8 dB with the old noise terms. The flicker sequence takes 3.6 dB of
   that and the added terms 1.2 dB. At tt the same comparison gives 87.4
   against 88.7 dB.

Second integrator's leak above 1
   The fit read leak2 as 1.00435 at tt (490f72e) and 1.00268 at ss_hot. It
   took x1 at the end of phi2, but the second integrator samples x1 at the
   end of phi1, and x1 still moves by about 3.5e-4 of the DAC level after phi2
   opens (the first integrator's settling tail, ss_hot). That error follows
   the code pattern that x2 also follows, so the fit took it for a leak. With
   x1 read at the end of phi1 the fit residual fell from 200 to 4.7 uV rms
   at ss_hot (309 to 3.6 uV at tt), and leak2 to 1.00039 (1.00028 at tt).
   The rest was in the circuit. With the comparators left out and the adder
   kept, leak2 still read 1.00034 at tt, with the adder's x2 inputs tied to
   vcm it read 1.000012, and with twice the second OTA's current 1.00025, so
   it was no settling error. The adder's x2 plate switches opened on p2, the
   same edge as the second integrator's top-plate switches, and their
   channel charge, which follows the level of x2, reached the summing node
   while Cs2 was still on it. The x2 plate switches now open on p2d, after
   the top plates, as bottom-plate sampling would have them. The same decks
   then gave leak2 0.99992, and the model bench on the schematic 0.9999 at
   tt and ss_hot. A fit above 1 still fails the bench.

Second integrator's leak on the extracted int1
   In the sign-off run of commit e5290ba the loop-filter fit on the extracted
   int1 read leak2 1.00017 at tt and 1.00011 at ss_cold, above 1, so the
   model and convert benches failed there. The schematic read 0.99991 at all
   four corners. Two faults were behind it.

   The fit could not see the leak. Under the loop's own selects x2 stays
   within 0.2 V, so a leak of a few 1e-5 moves a step by a few uV, no more than
   the fit's residual. Moving the instant at which x1 is read by 1 ns swung
   the fitted leak2 between 0.9995 and 1.0003. The run at 0 V now takes DAC
   counts that hold x1 near +0.2 V or -0.2 V for several cycles, so that x2
   sweeps about -0.5 to +0.6 V (``SWEEP_COUNTS`` in ``nowel_tally/fit.py``).
   At ff_cold the wider sweep showed a cubic term in x2 in the second
   integrator's step. Near x2 = 0.58 V a step missed the linear fit by 17 uV,
   and the fitted leak2 came to 1.00002. The fit now has a term in x2 cubed, which the model leaves
   out because x2 stays within 0.2 V in the runs that follow the loop at
   -0.8 and +0.8 V. With it the same runs
   gave leak2 0.99995 at ff_cold and tt and 0.99993 at ss_cold.

   The drawn int1 also made the leak real. One 0 V run at tt with the sweep
   counts gave leak2 1.00007 with the extracted int1 and 0.99999 with its
   schematic. With int1 fed from a second phase generator it gave 0.99998,
   with only its phi1 lines from the second generator 1.00008, so the cause
   lay on the phi2 lines. The drawn int1 puts 70 to 160 fF of wiring on each
   phase line, up to 52 fF of it to the neighbouring phase track, against the
   5 fF the phase generator's drivers had been sized for. The slower, coupled
   edges let a charge that follows x2 into the second integrator, as the
   adder's x2 plates had done before (the entry above). Which edge carries it
   was not traced. With the
   drivers three times as wide the same run gave 0.99998, and the offset2 of
   0.46 mV that the shared phi1 lines had caused fell to -0.03 mV. The
   phase_gen bench now loads each line with the extracted wiring.

   The p2db driver kept its first size. Three times as wide, its rise kicked
   rst 0.32 V above VDDA at ff_cold in the start-up bench (0.30 V at tt)
   through the 17 fF between the two tracks in int1, and the start-up
   excursion row failed. At its first size the kick is 0.20 V, and the model
   bench still read leak2 0.99995 at tt and ff_cold. In that ff_cold run the
   0 V loop-filter run stopped at 152.5 ns, in the first strobe after the
   supply ramp (a timestep too small at vrefp), and ran through when run
   again under trapezoidal integration; the fit counts it in retried_runs.

DWA tests beside the loop
   The model's DWA tests checked ``dwa_masks()``, while the loop kept a
   pointer of its own, so a pointer kept modulo 8 in the loop still passed
   them. The tests now hold a constant code through the loop itself and read
   the units it selected. ``tests/faults/model_dwa_modulo8.patch`` and
   ``tests/faults/model_dwa_code_plus_one.patch`` are applied to a copy by
   ``tests/test_model_faults.py``, which shows that the tests fail on both.

Second integrator's offset
   offset2 was fitted and then dropped. It is now a model parameter, and a
   constant step o2 of x2 each cycle moves a result by 3 o2 / (b1 b2 N).

Ideal bias in the block runs
   The loop-filter and .noise decks fed every ib from an ideal 5 uA source,
   and so did settle, offset, ota_loop and ota2_loop. They now instantiate
   the bias cell, with the outputs that a deck does not use on diode loads,
   and the block benches print the current that the OTA gets (``ib_ua``).
   The bias cell gives 3.78 uA at ss_cold against 5 uA, and settle on the
   schematic at ss_cold read 37.6 ns with it. The noise decks' operating
   point then needed a guess for every OTA node and for the bias cell.

Loop filter run that stopped at tt
   With the power-up hold in both OTAs, the loop-filter run at +0.8 V and tt
   (schematic, bias cell) stopped under all three settings, at 0.32, 2.59
   and 0.64 us, each with "trouble with node vrefp", the PSP NaN of
   "Transients that stop". The run at 0 V had done the same before the bias
   cell came in. The same deck with a 0.1 ns largest step ran through under
   Gear and under the trapezoidal rule, in 383 s each, so a run that stops
   under the first three settings now gets a fourth, Gear with a 0.1 ns
   largest step.

Input range
   The model gave 65.5 dB (precise) and 55 dB (fast) for a 0 dBFS sine and
   the datasheet stated no range. ``nowel_tally/input_range.py`` finds the
   largest DC input and sine amplitude for which both integrators stay
   within their 1 V differential swing and the code stays monotonic, and
   ``make input_range`` writes the range and the SNDR from -60 to +1 dBFS.
   On the ss_hot fits above (leak check bypassed by hand) the range is
   -0.984 to +0.984 V for DC inputs and 0.985 V of sine amplitude, where x2
   is the first to leave its swing. The code saturates out to 1.5 V either
   way. At 0 dBFS the SNDR falls to 65.2 dB (precise) and 55.0 dB (fast).

Logic testbench and flow
------------------------

Asynchronous reset in Icarus
   A declaration such as ``logic rst_n = 0`` gives no negative edge, so the
   flops with asynchronous reset stayed unknown until the first clock. The
   testbenches start RST_N unknown and then drive it low.

MODE toggled every cycle
   A conversion lasts an even number of cycles (66 or 258), so with MODE
   toggling every cycle back-to-back conversions always took the same mode.
   The MODE case also starts conversions from idle at the other parity.

Clock root over the fanout limit
   With clock buffers every 100 um the root drove 16 buffers against the
   Liberty limit of 8. ``CTS_BUF_DISTANCE = 50`` leaves no fanout violation.

Logic power over its budget
   The flow's power estimate is 132 uW at typ_1p20V_25C, against 50 uW in the
   architecture's budget. The 121 flip-flops, clocked every cycle, take 66 uW
   with the clocks alone. The budget left out clock power. The converter's
   total stays below the 4.0 mW limit with the logic added (see the
   datasheet's power table).

Two revisions of the cell Liberty
   ORFS ships revision 0.1.3 of the sg13g2_stdcell timing data and the PDK
   holds 0.1.4, a few tens of ps apart. The flow repairs with its own copy and
   the flow bench reports slack with the PDK's. The 0.1 ns repair margins
   cover the difference.

Empty router reports
   The detailed router and the antenna check leave their reports empty when
   nothing is wrong. The flow bench requires both files and takes the
   violation count from the route log's last "Number of violations" line.

Layout
------

Magic batch scripts exit 0 after a Tcl error
   A failed script still returned 0, so make took a stale GDS for a new one.
   Each layout script now deletes its outputs first and exits 1 on each of
   its own checks.

GDS without its top cell
   ``save PATH`` renames the cell to the path before the GDS is written, so
   signoff found no cell of the right name. Every script writes its GDS
   before it saves the .mag.

Copies of a generated device
   Magic refuses to place a cell on an exact copy of itself, and
   ``cellname list self`` returns the last generated child. Each device is
   generated away from the cell and moved into place, and the edit cell's
   name is kept in a variable.

Minimum metal area and notches
   Lone via stacks with 0.3 um pads broke M2.d and M3.d, and 0.3 um pads on
   0.24 um tracks left 30 nm notches (M3.b). Stacks use 0.4 um pads, and
   tracks are as wide as their pads.

Latch-up spacing
   Diffusions more than 20 um from a tap broke LU.a and LU.b in int1_switches
   and ota. Extra ptap and ntap bands and an n-tap ring around the PMOS row
   fixed both.
   The mirrored tracks of the ota took more channel height and moved its
   upper PMOS row past 20 um from a tap again (LU.a, 47 places). A third
   n-tap band between the two PMOS rows fixed it.

Bounding boxes off the origin
   Magic grows the implants 30 nm past a ring, so pins no longer touched the
   cell edge. Ring diffusions are drawn inside the edge.

rppd without EXTBlock
   Magic writes rppd without the 111/0 marker, so LVS saw no resistor. The
   ota script adds each resistor's marker to the GDS with KLayout's Python
   module, and int1 reads each child from its own GDS (``gds readonly``)
   so the marker survives the assembly.

Unit caps coupled to the other side's lines
   A bottom line coupled 0.17 fF to the next column's top line when that
   unit belonged to the other side. A vssa Metal4 line between columns and
   top buses across every column cut the spread between indices from 0.49 to
   0.16 fF.

Summing-node wiring in int1
   At 0.8 um track pitch the 250 um sump track picked up 20 fF from vcm
   alone. Gaps of 1.5 um around the summing and top-plate tracks cut the
   routing's share on sump from 39.5 to 21.5 fF.
