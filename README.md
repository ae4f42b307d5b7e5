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

Every figure comes from the schematic. All rows except the offset come from
one run of `.ci/run` on a clean clone, with the stock ngspice 45 build that
CI uses (`signoff run signoff/nowel_tally.toml`, 49 minutes on 8 cores). The
offset row is not run in CI, and its figure comes from the `signoff run`
recorded in `doc/recorded_runs.rst`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Code error, fast (% FS) | at most 1 | 0.083 | 0.070 | 0.062 | 0.122 |
| Residual from best-fit line (% FS) | at most 0.05 | 0.0002 | 0.0008 | 0.0041 | 0.0024 |
| Power (mW) | at most 4.0 | 2.35 | | | |
| Offset, abs(mean) + 3 sigma, 20 samples (mV) | at most 12 | 14.3 on 17 samples, not met (recorded run) | | | |
| DAC select edges in phi2 | none | 0 | 0 | 0 | 0 |
| First integrator settling to 0.02 % (ns) | at most 60 | 26.7 | 31.6 | 30.2 | 22.9 |
| OTA phase margin (deg) | at least 55 | 65.8 | 74.9 | 66.7 | 68.5 |
| OTA common-mode phase margin (deg) | at least 45 | 74.3 | 76.8 | 74.6 | 74.5 |
| Second OTA phase margin (deg) | at least 55 | 61.4 | 69.6 | 61.7 | 64.5 |
| Second OTA common-mode phase margin (deg) | at least 45 | 76.8 | 79.7 | 77.1 | 76.8 |
| Bias start-up after a 10 us ramp (us) | at most 10 | 0 | 0 | 0 | 0 |

Bias start-up reads 0 because every bias current is already within 5 % of its
final value when the ramp ends. The SNDR rows, the model's agreement, the
logic's bench and its flow are not built yet, and `signoff/pending` lists
them.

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
of ngspice 45 and about 18 on the stock build that CI runs (the convert bench
took 3,292 s of CPU at tt in CI, for three transients).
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
