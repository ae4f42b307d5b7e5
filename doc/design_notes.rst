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

Converter simulation
--------------------

Operating point of the whole converter
   Gmin and source stepping fail on the latches and on the floating plates of
   the switched capacitors, and the transient operating point then fails too.
   The convert bench starts from zero with ``uic`` and ramps the supplies and
   references over 100 ns, and the conversions start 13 clock cycles later.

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

Stock ngspice
   CI runs the stock ngspice build, which took 3.2 times as long as the
   session build on 2.8 us of the converter (201 s against 63 s) and 6.8
   times as long on the settle deck. Three conversions in one transient
   would take over an hour a corner in CI, so the convert bench runs each
   input in its own transient, side by side, and each transient holds one
   conversion after the start-up. ``--one-transient`` keeps the back-to-back
   run for hand use.

d_cosim output delay
   d_cosim cannot undo a time step, and it cuts a step back when an output
   falls due inside it. A 5 ns output delay was tried to keep that from
   happening. The 0 V conversion at tt then read 21 mV high: its code
   sequence held the 4, 2, 5, 3 limit cycle but for one burst of 5, 5, 5, 1
   in the eighth cycle. With a 0.1 ns delay the same conversion gave exactly
   the ideal code. The cause of the burst was not found. The bench uses 0.1
   ns, and the 5 ns case is kept here as an open question.

DAC driver size
   The first DAC driver gated each reference switch with its own NAND or NOR,
   32 transistors a unit. A reference mux that follows the latched select,
   behind one phi2d transmission gate a side, does the same with 20, because
   the mux only moves while the phi2d gate is open. The mux and gate were
   widened to 8 um (pmos) and 4 um (nmos) to keep the series resistance at
   2.2 kohm (vrefp) and 1.0 kohm (vrefn) at tt.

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
