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
| VREFP, VREFN, VCM | in | 2.0, 1.0, 1.5 V | references |
| CLK | in | VDDD | 6.144 MHz |
| RST_N | in | VDDD | asynchronous reset of the logic |
| START | in | VDDD | conversions repeat while high |
| MODE | in | VDDD | 0 fast, 1 precise, taken at each conversion start |
| DATA[24:0] | out | VDDD | last result, held |
| DATA_MODE | out | VDDD | the mode of the result in DATA |
| VALID | out | VDDD | one-cycle pulse at every load of DATA |
| BUSY | out | VDDD | high from the first reset cycle until the rise that loads DATA |

Hold RST_N low while VDDA and VDDD ramp, and start CLK once they are in range.
While the logic is in reset, CM_RST ties both integrators' common-mode control
to its replica level, so the common-mode loops start from a defined state.
A single START pulse gives one result: DATA loads with VALID two rises after
the last integration cycle, and BUSY falls at that rise.

## Results

RESULTS_TABLE

## Getting started

You need the tools that the machine image of this project provides: ngspice 45
with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, KLayout, Python 3,
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command (`signoff help`). The make targets install the Python packages in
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
| `make cosim` | builds the logic for d_cosim with vlnggen |
| `make convert` | one conversion of VIN at CORNER, schematic |
| `make test` | pytest: measurement code, event reading, the logic testbench in Icarus |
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

## Sign-off

`signoff` is the sign-off command that the project needs; it is installed on
the machine and is not part of this repository. CI runs it on each
configuration in `signoff/`:

    signoff run signoff/nowel_tally.toml
    signoff run signoff/int1.toml

The last line of a run is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed, with its reason, in
`signoff/pending`; the rows still open there belong to the behavioural model,
the logic's self-checking bench and its OpenROAD flow, which are not built
yet.

`signoff/nowel_tally.toml` (kind models) holds the specification's rows and
the project's own: the DAC select edges and disagreements, the block benches,
the level shifter at ss, -40 C, VDDA 3.6 V, and the second OTA at ff, 85 C,
VDDA 3.0 V. `signoff/int1.toml` (kind analog) checks the drawn cells with the
kit's KLayout DRC deck and Magic and netgen LVS, and holds the settling of the
extracted int1 at tt, ss_hot and ff_cold.

## The drawn first integrator

Magic Tcl scripts in `layout/` draw the four blocks of int1 and place and
route them into int1, which is checked and extracted as one cell. The 14 unit
caps sit in one common-centroid row inside a ring of dummies, the OTA's input
pair, sinks, sources and injectors run ABBA with end dummies, and each
differential pair of switches is mirrored about its slice's axis. int1_switches
lies in the bottom row and int1_caps, ota and cmfb in the row above it, and one
channel of Metal3 tracks between the rows carries every net, the pairs
mirrored about vcm. `make layout` writes the GDS under `build/`, which is never
committed; `doc/int1.png`, made from it by `make plot`, shows the cell.

The sign-off configuration gives each drawn cell a layout key, so every bench
that instantiates int1 (convert, settle, offset) simulates the extracted int1.
The phase-margin row runs `benches/ota_loop.sp`, which instantiates the OTA,
cmfb, int1_switches and int1_caps as separate cells around the broken loop;
each of them is the extracted cell, so the margin is that of the extracted
OTA with its drawn switched-capacitor load.

## Run time and the CI plan

RUN_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the parents int1, int2, quantizer and modulator |
| layout/ | Magic Tcl scripts of the drawn cells |
| rtl/ | the logic and its d_cosim wrapper |
| benches/ | ngspice decks, their post scripts, the convert command bench, the d_cosim loss deck |
| nowel_tally/ | measurement code shared by the benches |
| scripts/ | hand runs at a corner, and the sweep and mismatch records |
| tests/ | pytest tests, the logic testbench, planted faults |
| signoff/ | sign-off configurations, the locked limits copy and the pending list |
| doc/ | design review, design notes, recorded runs, crossings, the int1 plot |
