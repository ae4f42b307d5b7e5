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

Bottom-plate phases
   p2d fell only 0.13 ns after p2. The bottom-plate delay inverters now use
   L = 1.2 um and give 0.4 to 0.6 ns (phase_gen bench, tt and ff_cold).

Level shifter fall delay
   The fall delay reached 3.8 ns at ss, -40 C, VDDA 3.6 V and VDDD 1.08 V
   because the input device fights a fully-on PMOS. Input devices widened to
   5 um give 2.2 ns.
