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
(VREFP 2.0 V, VREFN 1.0 V, VCM 1.5 V) come from outside the IP. The first
integrator is drawn in Magic and simulated as extracted; the other blocks are
simulated as schematics with estimated wire loads.

## Block diagram

```
            +---------------------------- x1 --------------------------------+
            |                                                                 |
 VINP/VINN -+-> int1 (7+7 DAC units, Cf1, ota, cmfb) -x1-> int2 (ota2) -x2-+  |
            |          ^ dac_sel, latched in phi1                          |  |
            |          |                                                   v  v
            +----------|----------------------------------------------> adder (1:4:2)
                       |                                                     |
                 level_up x10                                          7 comparators
                       |                                                (ladder refs)
   CLK --+-------------+--------------------------+                         | therm[6:0]
         |             |                          |                         v
     phase_gen --pa--> level_down --SAMPLE--> nowel_tally_logic: sequencer, DWA, decimator
                                                  |
                                    DATA[24:0], DATA_MODE, VALID, BUSY
```

The loop is a cascade of integrators with feed-forward, so both integrators
carry only quantization error. The seven DAC units of each side also sample
the input. The logic samples the comparators at the rise of SAMPLE, which
comes after every comparator has decided, and loads the rotated DAC selects
and the code it counts from that one sample. The DAC therefore applies exactly
the code that is counted, and the selects change at one edge a cycle. The
three cascaded accumulators give, for an input v, the ideal code
(3.5 + 3.5 v / 1 V) N(N+1)(N+2)/6 after a conversion of two reset cycles and
N integration cycles.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VINP, VINN | in | VCM +- 0.5 V | differential input |
| VREFP, VREFN, VCM | in | 2.0, 1.0, 1.5 V | references. The threshold ladder draws about 50 uA from VREFP to VREFN, so both need a low source resistance. |
| CLK | in | VDDD | 6.144 MHz |
| RST_N | in | VDDD | asynchronous reset of the logic |
| START | in | VDDD | conversions repeat while high |
| MODE | in | VDDD | 0 fast, 1 precise, taken at each conversion start |
| DATA[24:0] | out | VDDD | last result, held |
| DATA_MODE | out | VDDD | the mode of the result in DATA |
| VALID | out | VDDD | one-cycle pulse at every load of DATA |
| BUSY | out | VDDD | high from the first reset cycle until the rise that loads DATA |

Hold RST_N low while VDDA and VDDD ramp, and start CLK once they are in range.
While the logic is in reset, CM_RST turns both OTAs' output stages and
floating class-AB pairs off, holds the integrator outputs at VCM through small
switches in the CMFBs and ties the common-mode control to its replica level,
so that the capacitors of the common-mode loops start charged. The
integrators' own reset holds the summing nodes at the outputs. While held, the
core draws about 0.5 mA from VDDA and a fraction of a microampere from VCM,
and at the first integration cycle each output common mode is within 60 mV of
VCM (startup bench, schematic).

An input past full scale saturates the result. A diode-connected pair across
each integrator's feedback capacitor conducts from about 0.8 V, far outside
the swing of a conversion in range, so both OTAs stay in their loops, and the
next conversion starts clean from its two reset cycles.
A single START pulse gives one result: DATA loads with VALID two rises after
the last integration cycle, and BUSY falls at that rise.

## Results

The first table comes from one run of `.ci/run` on a clean clone of commit
c42f9ca with the installed ngspice 45, with an empty HOME and nothing else
running on the 8-core machine. It ended SIGNOFF PASS for int1 and for
nowel_tally in 4,560 s, over the 60 minutes that CI aims to stay within, and
took 29,899 s of user CPU (`doc/recorded_runs.rst`, "Whole converter in CI").
"Extracted" means that the bench simulated the drawn int1 (or, for the OTA's
loop, the drawn OTA, cmfb, int1_switches and int1_caps) after Magic's
capacitance extraction, with every other block as a schematic with estimated
wire loads. "Model" means the behavioural model of `nowel_tally/model.py` with
the parameters that the model bench fitted at that corner in the same run, on
the extracted int1; its noise terms are estimates from .noise runs and from
kT/C. The code and gain errors were taken with 10 ohm on each reference pin
and 100 ohm on each input pin, as the convert bench drives them. The threshold
ladder draws 45.67 to 55.6 uA from VREFP to VREFN at the corner crossings
(quantizer bench, schematic, "Corner crossings", "Results"), so every further
10 ohm in series with VREFP and with VREFN takes about 1 mV more off the 1 V
span and adds about 0.1 % of gain error.
`doc/datasheet.rst` gives every row with its margin, and its plots.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| SNDR, precise (dB) | at least 78 at ss_hot | 86.94 | 88.71 | 83.84 | 87.43 | model |
| SNDR, fast (dB), stretch | at least 74 | 81.53 | 82.88 | 80.74 | 81.66 | model |
| SNDR, precise (dB), stretch | at least 84 | 86.94 | 88.71 | 83.84 (missed) | 87.43 | model |
| SNDR without DWA, precise / fast (dB) | | 70.06 / 69.69 | 70.24 / 69.96 | 70.13 / 69.80 | 69.87 / 69.59 | model |
| Second integrator leak2, fitted | below 1, the fit's own check | 0.99995 | 0.99993 | 0.99993 | 0.99995 | extracted int1 |
| Model against transistor codes, fast (% FS) | at most 0.05 | 0.0122 | 0.0103 | 0.0075 | 0.0116 | model and extracted int1 |
| Code error, fast, -0.8/0/+0.8 V (% FS) | at most 1 | 0.124 | 0.107 | 0.107 | 0.162 | extracted int1 |
| Residual from best-fit line (% FS) | at most 0.05 | 0.0006 | 0.0006 | 0.0010 | 0.0006 | extracted int1 |
| Power, all supplies and references (mW) | at most 4.0 | 2.44 | | | | extracted int1 |
| DAC select edges in phi2 | 0 | 0 | 0 | 0 | 0 | extracted int1 |
| phi2 phases applying another code than counted | 0 | 0 | 0 | 0 | 0 | extracted int1 |
| Convert transients run again | 0 | 0 | 0 | 0 | 0 | extracted int1 |
| Code of +1.3 V, fast | at least 312,312 | 320,320 | 320,320 | 320,320 | 320,320 | extracted int1 |
| 0 V after +1.3 V against 0 V alone (% FS) | at most 0.01 | 0 | 0 | 0 | 0 | extracted int1 |
| Excursion beyond the rails, +1.3 V then 0 V (V) | at most 0.3 | 0.283 | 0.271 | 0.260 | 0.295 | extracted int1 |
| Start-up common mode at the first I0 strobe (mV) | at most 100 | 40.9 | 11.5 | 29.6 | 55.2 | extracted int1, 1 us ramp |
| Start-up excursion beyond the rails (V) | at most 0.3 | 0.268 | 0.264 | 0.243 | 0.278 | extracted int1 |
| Offset, abs(mean) + 3 sigma, 20 samples (mV) | at most 12 | 4.38 | | | | extracted int1 |
| First integrator settling to 0.02 % (ns) | at most 60 | 34.04 | 42.63 | 39.81 | 28.71 | extracted int1, bias cell |
| OTA phase margin (deg) | at least 55 | 66.5 | 70.8 | 68.7 | 66.6 | extracted OTA and load, bias cell |
| OTA common-mode phase margin (deg) | at least 45 | 67.8 | 71.0 | 68.9 | 66.9 | extracted OTA and load, bias cell |
| Second OTA phase margin (deg) | at least 55 | 64.6 | 68.8 | 63.7 | 68.0 | schematic |
| Second OTA common-mode phase margin (deg) | at least 45 | 76.3 | 78.6 | 76.5 | 76.4 | schematic |
| Bias start-up after a 10 us ramp (us) | at most 10 | 0 | 0 | 0 | 0 | schematic |
| Comparator decision at 1 mV (ns) | at most 10 | 2.55 | 4.12 | 4.21 | 1.67 | schematic |
| Comparator offset sigma, 20 samples (mV) | at most 4 | 2.90 | | | | schematic |
| Quantizer code errors | 0 | 0 | 0 | 0 | 0 | schematic |
| Ladder span over adder gain | 0.9 to 1.1 | 1.001 | 0.973 | 0.965 | 1.056 | schematic |
| Phase non-overlap (ns) | at least 1.0 | 2.10 | 2.24 | 3.20 | 1.36 | schematic |
| Adder reset after the strobe (ns) | at least 15 | 25.9 | 27.9 | 41.5 | 15.6 | schematic |

The start-up bench also gives the current drawn while held, from hand runs
(`signoff sim ... startup`) of commit 3be4197: 413, 326, 405 and 425 uA from
VDDA and 0.010, 0.014, 0.019 and 0.006 uA from VCM at tt, ss_cold, ss_hot and
ff_cold.

The rows without corners and the rows at a crossing below come from the same
CI run of c42f9ca.

| Row without corners | Limit | Figure | Source |
|---|---|---|---|
| Logic testbench failures, every cycle of every case | 0 | 0 | RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Router violations, stock OpenROAD flow | 0 | 0 | routed logic |
| Setup slack at the slow and fast corners, 5 % derate (ns) | at least 0 | 3.744 | routed logic, OpenROAD |
| Hold slack at the slow and fast corners, 5 % derate (ns) | at least 0 | 0.095 | routed logic, OpenROAD |
| Logic power, vectorless (uW) | | 131.6 | routed logic, OpenROAD |

| Row at a crossing | Limit | Figure | Netlist |
|---|---|---|---|
| Level shifter rise / fall, ss, -40 C, VDDA 3.6 V, VDDD 1.08 V (ns) | at most 2.5 | 0.48 / 2.11 | schematic |
| Second OTA phase margin, ff, 85 C, VDDA 3.0 V (deg) | at least 55 | 59.4 (bias cell) | schematic |
| First OTA phase margin, ff, 85 C, VDDA 3.0 V (deg) | at least 55 | 60.42 | extracted OTA, bias cell |
| Drawn int1 settling, its own configuration (ns) | at most 60 | 34.51 (tt), 40.75 (ss_hot), 28.97 (ff_cold) | extracted int1, bias cell |
| Start-up excursion, ss, -40 C, VDDA 3.6 V (V) | at most 0.3 | 0.328, not met (`signoff/pending`) | extracted int1, `scripts/crossings.py` on the circuit of c42f9ca, not in that CI run |

Bias start-up reads 0 because every bias current is within 5 % of its final
value when the ramp ends. The drawn int1 is 132,420 um2 on the present tree
(126,110 um2 at 7b4f7d7) and passes the kit's
KLayout DRC deck with no error and LVS with a match, as do its four cells.
The logic's power is the flow's vectorless estimate at its typical corner and
is over the plan's 50 uW budget (`doc/design_notes.rst`, "Logic power over its
budget"); it is not part of the specification's power row.

Converter transients used to stop with a timestep too small where one step
ran across a fast inner edge (a latch regenerating, the adder reset edge made
by a ramp inside phase_gen) and the PSP 103 model's Newton solve ran away to
NaN (`doc/design_notes.rst`, "Steps across a fast edge"). The convert bench
now puts breakpoints ahead of every phase edge of its own corner and through
the latch regeneration, and in the side-by-side run of
`doc/recorded_runs.rst` no transient stopped with them, against three without
them. A transient that still stops is run again under settings no looser and
counted by the row runs_through.

## Getting started

You need the tools that the machine image of this project provides: ngspice 45
with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, KLayout, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command
(`signoff help`). The make targets install the Python packages in
`requirements.txt` before they run.

Run one conversion of the whole circuit, and run the project's own tests:

    make convert MODE=fast VIN=0.40 CORNER=ss_cold
    make test

`make convert` builds the logic for d_cosim, prints the code and the voltage
it stands for, and the number of phi2 phases whose latched selects differ from
the counted code. CORNER is any corner of `signoff/nowel_tally.limits.toml`
(tt, ss_cold, ss_hot, ff_cold), and MODE is fast or precise.

| Target | What it does |
|---|---|
| `make setup` | installs the Python packages of `requirements.txt` (every target that runs Python does it first) |
| `make cosim` (or `make`) | builds the logic for d_cosim with vlnggen |
| `make convert` | one conversion of VIN at CORNER, schematic |
| `make model MODE=precise CORNER=tt` | the model's parameters from block runs at CORNER (schematic), then its SNDR with and without DWA |
| `make logic` | the self-checking logic testbench and the reset test in Icarus |
| `make cases` | writes the logic testbench's code sequences from the model into `tests/cases/` |
| `make flow` | the logic through the kit's stock OpenROAD flow, in `build/flow` |
| `make datasheet SIGNOFF_DIR=build/signoff` | `doc/datasheet.rst` and its plots from a whole sign-off run and the recorded runs |
| `make crossings` | the block benches at the crossed corners of `doc/crossings.rst`, on the extracted drawn cells |
| `make input_range PARAMETERS=...` | the model's input range and SNDR against level from a model run's parameters, in `build/input_range` |
| `make test` | pytest: measurement code, the model, the benches' fits, the logic testbench in Icarus, the flow's report reading, the datasheet |
| `make layout` | draws ota, cmfb, int1_switches, int1_caps and int1 into `build/gds` |
| `make plot` | renders the drawn int1 to `doc/int1.png` |
| `make bench BENCH=settle CORNER=tt` | one sign-off bench at one corner |
| `make offset` | the offset row's 20 mismatch samples of the first integrator |
| `make mc` | 20 whole-converter mismatch samples at 0 V, recorded in `doc/recorded_runs.rst` |
| `make sweep` | 11 inputs from -0.95 to +0.95 V at tt and ss_cold, recorded in `doc/recorded_runs.rst` |
| `make dac_hold` | a constant code of 3 at ff_cold and at ss with VDDA 3.6 V and VDDD 1.08 V |
| `make cosim_loss` | the small deck that shows ngspice 45's d_cosim losing an output event |
| `make lint` | Verilator lint of the logic |
| `make signoff` | `signoff run signoff/nowel_tally.toml` |
| `make clean` | removes `build/` |

## Sign-off

`signoff` is the sign-off command that the project needs; it is installed on
the machine and is not part of this repository. CI runs it on each
configuration in `signoff/`:

    signoff run signoff/nowel_tally.toml
    signoff run signoff/int1.toml

The last line of a run is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed, with its reason, in
`signoff/pending`, which CI prints before it runs the command.

`signoff/nowel_tally.toml` (kind models) holds the specification's rows and
the project's own:

| Project rows | Bench | Where |
|---|---|---|
| DAC select edges in phi2, applied against counted code, transients run again | convert | every corner |
| Overrange: code of +1.3 V at least that of +0.95 V (312,312), 0 V after it within 0.01 % FS of 0 V alone, no node beyond the rails by more than 0.3 V | convert | every corner |
| Output common mode within 100 mV of VCM at the first I0 strobe, no node beyond the rails by more than 0.3 V, from zero supplies | startup | every corner |
| Level shifter delays and rails | level_up | ss, -40 C, VDDA 3.6 V, VDDD 1.08 V |
| First OTA's phase margin (extracted) and second OTA's | ota_loop, ota2_loop | ff, 85 C, VDDA 3.0 V |
| Comparator decision, offset, code errors, threshold span, non-overlap, adder reset delay | comparator, quantizer, phase_gen | every corner (offset at tt, 20 samples) |

Its command benches are `convert` (the whole converter: three fast
conversions and one overrange pair a corner, with the model's agreement with
the three), `model` (the model's parameters from open-loop block runs, then
its SNDR), `logic` (the self-checking testbench and the reset test in Icarus,
no corners) and `flow` (the OpenROAD flow, which times its own slow and fast
corners). Every block bench and block run takes its bias current from the bias
cell and prints it (`ib_ua`). Three planted faults are run against it: the
second OTA's Miller capacitor halved (caught by its phase margin), the adder's
x1 and x2 capacitors swapped (caught by the model's precise SNDR at ss_hot)
and a DWA pointer that wraps modulo 8 (caught by the logic bench). Two more
slips of the model's own DWA pointer, modulo 8 and one unit too far each
cycle, are patches that `tests/test_model_faults.py` applies to a copy.
`signoff/int1.toml` (kind analog)
checks the drawn cells with the kit's KLayout DRC deck and Magic and netgen
LVS, holds the settling of the extracted int1 at tt, ss_hot and ff_cold, and
runs the layout fault, a via1 cut in place of each via2 of the bottom-row
stubs of int1 (caught by LVS).

## The drawn first integrator

Magic Tcl scripts in `layout/` draw the four blocks of int1 and place and
route them into int1 (132,420 um2), which is checked and extracted as one
cell. The 14 unit
caps sit in one common-centroid row inside a ring of dummies, the OTA's input
pair, sinks, sources and injectors run ABBA with end dummies, and each
differential pair of switches is mirrored about its slice's axis. int1_switches
lies in the bottom row and int1_caps, ota and cmfb in the row above it, and one
channel of Metal3 tracks between the rows carries every net, the pairs
mirrored about vcm. The bias tracks (vbcm, cmc, ib) lie next to vssa, with
the decoupled vbcm facing the phase tracks across a wider gap. `make layout` writes the GDS under `build/`, which is never
committed; `doc/int1.png`, made from it by `make plot`, shows the cell.

The sign-off configuration gives each drawn cell a layout key, so every bench
that instantiates int1 (convert, settle, offset) simulates the extracted int1.
The phase-margin row runs `benches/ota_loop.sp`, which instantiates the OTA,
cmfb, int1_switches and int1_caps as separate cells around the broken loop;
each of them is the extracted cell, so the margin is that of the extracted
OTA with its drawn switched-capacitor load.

## Run time and the CI plan

In the input sweep of `doc/recorded_runs.rst`, one fast conversion with its
start-up took 272 to 347 s of CPU at tt on the installed ngspice when it ran
through, and 503 to 743 s when it had to run again (three jobs at a time). The convert bench runs its three inputs as three transients side by
side, and beside them the model's three open-loop loop-filter runs, and CI
runs every bench at every corner that its rows name. In the run above,
`.ci/run` took 2,692 s (45 minutes) on 8 cores, over the 30 minutes that CI
aims at. The convert bench dominated it, with 2,281 to 3,573 s of CPU a
corner in its transients alone; ff_cold was the longest because all three of
its transients ran twice. The model bench repeats the loop-filter runs and
adds the two .noise decks at each corner. Next came the offset row's 20
samples of the first integrator, the comparator bench's 20 samples and the
quantizer bench. `make sweep` and `make mc` run 22 and 20 converter
transients, and their results, failures too, are recorded in
`doc/recorded_runs.rst`. The CPU times of the convert transient before and
after an earlier version, measured side by side, are there as well.

`power_mw` counts VDDA, VDDD and the three references, from the
transistor-level converter with the logic in d_cosim. The logic's own power
comes from the OpenROAD flow (a vectorless estimate at the flow's typical
corner), and the datasheet gives the two side by side.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the parents int1, int2, quantizer and modulator |
| layout/ | Magic Tcl scripts of the drawn cells |
| rtl/ | the logic and its d_cosim wrapper |
| benches/ | ngspice decks, their post scripts, the convert command bench, the d_cosim loss deck |
| nowel_tally/ | the behavioural model and the measurement code shared by the benches |
| scripts/ | hand runs at a corner, the sweep and mismatch records, the crossings, the datasheet |
| flow/ | the script, configuration and constraints that take the logic through the OpenROAD flow |
| tests/ | pytest tests, the logic testbench and reset test, their code sequences in tests/cases, planted faults |
| signoff/ | sign-off configurations, the locked limits copy and the pending list |
| doc/ | datasheet and its plots, design review, design notes, recorded runs, crossings, the int1 plot |
