# nowel-tally

nowel-tally is the auxiliary ADC of an IHP SG13G2 radio transceiver. It is a
second-order incremental delta-sigma converter with a 3-bit quantizer and
data-weighted averaging (DWA), and it digitises the RSSI and transmit-detector
voltages and the DC residues of the radio's calibrations. One modulator serves
two speeds: fast (64 cycles at 6.144 MHz, for AGC) and precise (256 cycles, for
calibration). Full scale is 2 V differential around VCM = 1.5 V.

The analog core is hand-written SPICE on sg13_hv devices at VDDA = 3.3 V
(3.0 to 3.6 V). The conversion control is synthesisable SystemVerilog for
sg13g2_stdcell at VDDD = 1.2 V (1.08 to 1.32 V). The clock and the references
(VREFP 2.0 V, VREFN 1.0 V, VCM 1.5 V) come from outside the IP.

## Block diagram

```
            +---------------------------- x1 --------------------------------+
            |                                                                 |
 VINP/VINN -+-> int1 (7+7 DAC units, Cf1, ota, cmfb) -x1-> int2 (ota2) -x2-+  |
            |          ^ dac_sel, latched in phi1                          |  |
            |          |                                                   v  v
            +----------|----------------------------------------------> adder (1:4:2)
                       |                                                     |
                 level_up x9                                           7 comparators
                       |                                                (ladder refs)
   CLK --+-------------+---------------------------+                        | therm[6:0]
         |             |                           |                        v
     phase_gen     nowel_tally_logic: sequencer, DWA pointer and rotator, decimator
                       |
                 DATA[24:0], DATA_MODE, VALID, BUSY
```

The loop is a cascade of integrators with feed-forward, so both integrators
carry only quantization error. The seven DAC units of each side also sample
the input. The logic rotates the thermometer code by the DWA pointer and
returns it to the DAC drivers in the same cycle, and it adds the ones of each
code into three cascaded accumulators. A conversion is two reset cycles and
N integration cycles, and the ideal code for an input v is
(3.5 + 3.5 v / 1 V) N(N+1)(N+2)/6.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VINP, VINN | in | VCM +- 0.5 V | differential input |
| VREFP, VREFN, VCM | in | 2.0, 1.0, 1.5 V | references |
| CLK | in | VDDD | 6.144 MHz |
| RST_N | in | VDDD | asynchronous reset of the logic |
| START | in | VDDD | conversions repeat while high |
| MODE | in | VDDD | 0 fast, 1 precise, taken at each conversion start |
| DATA[24:0] | out | VDDD | last result, held |
| DATA_MODE | out | VDDD | the mode of the result in DATA |
| VALID | out | VDDD | one-cycle pulse at every load of DATA |
| BUSY | out | VDDD | high during a conversion |

## Results

RESULTS_TABLE

## Getting started

You need the tools that the machine image of this project provides: ngspice 45
with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with numpy and
pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off command (`signoff help`). `.ci/run` installs the Debian and Python
packages that are missing.

Build the logic for d_cosim and run one conversion of the whole circuit:

    make cosim
    make convert MODE=fast VIN=0.40 CORNER=ss_cold

`make convert` prints the code and the voltage it stands for. CORNER is any
corner of `signoff/nowel_tally.limits.toml` (tt, ss_cold, ss_hot, ff_cold), and
MODE is fast or precise.

Run the project's own tests (measurement code, event reading and the logic
testbench in Icarus):

    make test

Run the sign-off:

    signoff run signoff/nowel_tally.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed, with its reason, in `signoff/pending`.

## Run time and the CI plan

ngspice evaluates about 700 PSP transistors at each time point, and a fast
conversion with its start-up takes about 5 CPU minutes on the session build
of ngspice 45 and about 3.2 times as long on the stock build that CI runs.
The convert bench therefore runs its three inputs as three transients side by
side, each with one conversion after the start-up (`--one-transient` runs
them back to back in one transient instead). CI runs every bench at every
corner that its rows name, except the 20-sample offset row, whose samples
would take about 8 CPU hours on the stock build. `make offset` runs it, and
the figures of the last such run are in `doc/recorded_runs.rst`.

`power_mw` counts VDDA, VDDD and the three references. The power of the logic
itself is not in it, because the logic runs in d_cosim and has no transistor
netlist until its flow exists.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a leaf cell, and the parents int1, int2, quantizer and modulator |
| rtl/ | the logic and its d_cosim wrapper |
| benches/ | ngspice decks, their post scripts and the convert command bench |
| nowel_tally/ | measurement code shared by the benches |
| tests/ | pytest tests and the logic testbench |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review, design notes and recorded runs |
