"""Noise estimates of the behavioural model."""

import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from nowel_tally import measure, model
from nowel_tally.measure import MeasureError

VCM = 1.5
VREFP = 2.0
VREFN = 1.0

# The band ends a decade past the fastest switch pole and above anything the
# latch can follow. Beyond it the spectra fall only as 1/f, carried by the
# models' gate, well and induced gate noise, which would add 2 % to int1 and
# 8 % to the comparator by 100 GHz. Below 1 kHz the 1 Gohm DC paths across
# the feedback caps bend the response, so the band starts there and the
# model carries the spectrum on as 1/f below it. The gains are taken at
# 10 kHz, well above those paths.
BAND_HZ = (1e3, 1e10)
GAIN_HZ = 1e4
POINTS_PER_DECADE = 20

# A 1/f^2 roll-off beyond the band would add psd*f at the top edge.
TAIL_LIMIT = 0.05

B1 = 0.5
GAIN_LIMITS = {"phi1": (0.9, 1.1), "phi2": (0.8 * B1, 1.2 * B1), "comparator": (1.0, 30.0)}
TIMEOUT_S = 600

INT1_CELLS = ["bias", "int1", "int2_switches", "int2_caps", "adder"]
COMPARATOR_CELLS = ["comparator"]

# Operating point checks: node, expected volts, tolerance
INT1_CHECKS = {
    "phi1": [("x1p", VCM, 0.3), ("x1n", VCM, 0.3), ("topp", VCM, 0.05), ("topn", VCM, 0.05),
             ("botp", VCM, 0.05), ("botn", VCM, 0.05)],
    "phi2": [("x1p", VCM, 0.3), ("x1n", VCM, 0.3), ("topp", VCM, 0.3), ("topn", VCM, 0.3),
             ("botp", VREFP, 0.05), ("botn", VREFN, 0.05)],
}
OUTPUT_SPLIT_V = 0.1
PREAMP_SPLIT_V = 0.05

# Hand figures for the kT/C estimates: the second integrator's sampling cap,
# one adder sum node (Ca + 4 Ca + 2 Ca, its wiring and seven comparator
# inputs), and one integration node of the StrongARM latch
BOLTZMANN = 1.380649e-23
CS2_F = 0.35e-12
ADDER_NODE_F = 7 * 86e-15 + 20e-15 + 200e-15
LATCH_NODE_F = 10e-15


def diode_loads(nodes):
    return "\n".join(f"xload_{node} {node} {node} 0 0 sg13_hv_nmos w=2u l=2u" for node in nodes)


def unit_mean(side):
    return "(" + " + ".join(f"v(xint1.bot{side}{unit})" for unit in range(7)) + ")/7"


def inner_separator(netlist_text):
    """How int1's inner nets are named: xswitches.hold0 in the schematic, xswitches_hold0 when flat."""
    if re.search(r"^\s*\.subckt\s+int1\s", netlist_text, re.M | re.I) is None:
        raise MeasureError("the netlist holds no int1")
    if re.search(r"\bxswitches_hold0\b", netlist_text):
        return "_"
    if re.search(r"^\s*\.subckt\s+int1_switches\s", netlist_text, re.M | re.I):
        return "."
    raise MeasureError("int1's select latches are in neither the schematic nor an extraction")


def int1_deck(header, netlist):
    sweep = f"dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g}"
    low = f"lin 1 {GAIN_HZ:g} {GAIN_HZ:g}"
    sep = inner_separator(Path(netlist).read_text())
    latches = "\n".join(f"rlatch{unit} xint1.xswitches{sep}lat{unit} sel 100 noisy=0" for unit in range(7))
    checks = " ".join(["v(x1p)", "v(x1n)", "v(xint1.topp)", "v(xint1.topn)", "botp", "botn"])
    return f"""First integrator noise with static phases
.include {header}
.include {netlist}

* Supplies and references through 50 ohm
vdda vdda 0 {{vdd}}
vrefps vrefps 0 dc {VREFP} ac 0
rrefp vrefps vrefp 50
vrefns vrefns 0 dc {VREFN} ac 0
rrefn vrefns vrefn 50
vcms vcms 0 {VCM}
rcm vcms vcm 50
vinps vinps 0 dc {VCM} ac 0
rinp vinps vinp 50
vinns vinns 0 dc {VCM} ac 0
rinn vinns vinn 50

* Bias cell, the outputs this deck does not use on diode loads
xbias vdda 0 ib ib_ota2 ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 bias
{diode_loads(["ib_ota2"] + [f"ib_cmp{unit}" for unit in range(7)])}

* Static phases, set for each configuration below
vp1 p1s 0 dc 0
rp1 p1s p1 50
vp1b p1bs 0 dc 0
rp1b p1bs p1b 50
vp1d p1ds 0 dc 0
rp1d p1ds p1d 50
vp1db p1dbs 0 dc 0
rp1db p1dbs p1db 50
vp2 p2s 0 dc 0
rp2 p2s p2 50
vp2b p2bs 0 dc 0
rp2b p2bs p2b 50
vp2d p2ds 0 dc 0
rp2d p2ds p2d 50
vp2db p2dbs 0 dc 0
rp2db p2dbs p2db 50
vpa pas 0 dc 0
rpa pas pa 50
vpab pabs 0 dc 0
rpab pabs pab 50
vrst rsts 0 dc 0
rrst rsts rst 50
vcmrst cmrst 0 dc 0
vcmrstb cmrstb 0 dc {{vdd}}

* Code 7, every p-side unit on vrefp in phi2
vsel sels 0 dc {{vdd}}
rsel sels sel 50

* First integrator
xint1 vinp vinn vrefp vrefn vcm sel sel sel sel sel sel sel rst cmrst cmrstb
+ p1 p1b p1d p1db p2 p2b p2d p2db ib x1p x1n vdda 0 int1

* Second integrator's sampling network, its OTA outputs held at vcm
xsw2 x1p x1n vcm rst p1 p1b p1d p1db p2 p2b p2d p2db
+ bot2p bot2n top2p top2n sum2p sum2n x2n x2p vdda 0 int2_switches
xcaps2 bot2p bot2n top2p top2n sum2p sum2n x2n x2p 0 int2_caps
vx2p vcms x2ps dc 0
rx2p x2ps x2p 50
vx2n vcms x2ns dc 0
rx2n x2ns x2n 50

* Adder, loaded by the seven comparator inputs
xadd vinp vinn x1p x1n x2p x2n yp yn vcm p2 p2b p2d p2db pa pab vdda 0 adder
cyp yp 0 200f
cyn yn 0 200f

* DC paths for nodes that only capacitors hold
* They are noiseless, because a gigaohm across Cf would add its own kT/Cf below 100 Hz.
rdcp xint1.sump x1p 1g noisy=0
rdcn xint1.sumn x1n 1g noisy=0
rdc2p sum2p x2p 1g noisy=0
rdc2n sum2n x2n 1g noisy=0
rdcyp yp vcm 1g noisy=0
rdcyn yn vcm 1g noisy=0
bcmdc cmdc 0 v = v(xint1.vbcm) + 0.5*(v(x1p) + v(x1n)) - v(vcm)
rcmdc cmdc xint1.cmc 1g noisy=0

* Probes
* phi1: the charge sampled on the units over Cs, so the input reaches it with a gain of one
* phi2: the voltage across Cf, which holds the state when phi2 opens
bq1 q1 0 v = v(xint1.topp) - {unit_mean("p")} - v(xint1.topn) + {unit_mean("n")}
bq2 q2 0 v = v(x1p) - v(xint1.sump) - v(x1n) + v(xint1.sumn)
bbotp botp 0 v = {unit_mean("p")}
bbotn botn 0 v = {unit_mean("n")}

* Select latches held at code 7
* Nodesets did not hold them: the phi2 operating point came out of gmin stepping
* with every latch at 0 V. A noiseless 100 ohm from each latch node to sel keeps
* the state that phi1 leaves, and carries no current once it is there.
{latches}

* Start the operating point near the working bias
* Without a guess for every OTA node and for the bias cell, the operating point
* settled with both outputs near 0.9 V at tt and ff_cold.
.nodeset v(x1p)=1.5 v(x1n)=1.5 v(xint1.sump)=1.5 v(xint1.sumn)=1.5
.nodeset v(xint1.cmc)=0.8 v(xint1.vbcm)=0.83 v(ib)=0.92
.nodeset v(xint1.xota{sep}tail)=2.28
.nodeset v(xint1.xota{sep}pbias)={{vdd-0.9}} v(xint1.xota{sep}pcasc)={{vdd-1.3}} v(xint1.xota{sep}pcm)={{vdd-0.89}}
.nodeset v(xint1.xota{sep}abp)={{vdd-1.95}} v(xint1.xota{sep}abp1)={{vdd-0.77}} v(xint1.xota{sep}abn)=1.66
.nodeset v(xint1.xota{sep}abn1)=0.78 v(xint1.xota{sep}nsink)=0.83 v(xint1.xota{sep}ncasc)=1.28
.nodeset v(xint1.xota{sep}folda)=0.41 v(xint1.xota{sep}foldb)=0.41 v(xint1.xota{sep}ya)=0.77 v(xint1.xota{sep}yb)=0.77
.nodeset v(xint1.xota{sep}xa)={{vdd-0.77}} v(xint1.xota{sep}xb)={{vdd-0.77}} v(xint1.xota{sep}psa)={{vdd-0.3}}
.nodeset v(xint1.xota{sep}psb)={{vdd-0.3}}
.nodeset v(xbias.nbias)=0.73 v(xbias.pbias)={{vdd-1.2}} v(xbias.nsource)=0.08 v(xbias.kick)=0.03

.csparam vddctl={{vdd}}

.control
set num_threads=1
set wr_singlescale
* A 1 Tohm shunt on every node, a thousandth of the gigaohm DC paths and
* noiseless, lets the operating point converge at ff_cold, where gmin and
* source stepping failed on a singular matrix.
option method=gear reltol=1e-4 rshunt=1e12

set supply = "$&vddctl"

* phi1: units on the input, top plates on vcm, the adder on the input
alter vp1 dc = $supply
alter vp1d dc = $supply
alter vpa dc = $supply
alter vp2b dc = $supply
alter vp2db dc = $supply
op
wrdata op_phi1.txt {checks}
noise v(q1) vinps {sweep}
setplot previous
wrdata noise_phi1.txt onoise_spectrum
alter vinps acmag = 0.5
alter vinns acmag = -0.5
ac {low}
wrdata gain_phi1.txt mag(v(q1))
alter vinps acmag = 0
alter vinns acmag = 0
echo "model_noise: phi1 done"

* phi2: units on the references, top plates on the summing nodes
alter vp1 dc = 0
alter vp1d dc = 0
alter vpa dc = 0
alter vp2b dc = 0
alter vp2db dc = 0
alter vp1b dc = $supply
alter vp1db dc = $supply
alter vpab dc = $supply
alter vp2 dc = $supply
alter vp2d dc = $supply
op
wrdata op_phi2.txt {checks}
noise v(q2) vrefps {sweep}
setplot previous
wrdata noise_phi2.txt onoise_spectrum
alter vrefps acmag = 0.5
alter vrefns acmag = -0.5
ac {low}
wrdata gain_phi2.txt mag(v(q2))
echo "model_noise: phi2 done"
.endc
.end
"""


def comparator_deck(header, netlist):
    sweep = f"dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g}"
    low = f"lin 1 {GAIN_HZ:g} {GAIN_HZ:g}"
    return f"""Comparator noise with the latch in reset
.include {header}
.include {netlist}

* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* bias cell, the outputs this deck does not use on diode loads
xbias vdda 0 ib_ota ib_ota2 ib_cmp0 ib_cmp1 ib_cmp2 ib ib_cmp4 ib_cmp5 ib_cmp6 bias
{diode_loads(["ib_ota", "ib_ota2"] + [f"ib_cmp{unit}" for unit in (0, 1, 2, 4, 5, 6)])}

* Strobe low, so the latch is reset and the preamplifier drives the latch inputs
vstrobe strobe 0 dc 0

* The middle comparator at balance, driven without source noise
vinp inp 0 dc {VCM} ac 0.5
vinn inn 0 dc {VCM} ac -0.5
vrefp refp 0 dc {VCM}
vrefn refn 0 dc {VCM}

xdut inp inn refp refn strobe ib out vdda vddd 0 comparator

* logic input load
cload out 0 2f

bpre pre 0 v = v(xdut.xpre) - v(xdut.ypre)

* Start the bias cell in its working state, not the one with no current
.nodeset v(xbias.nbias)=0.73 v(xbias.pbias)={{vdd-1.2}} v(xbias.nsource)=0.08 v(xbias.kick)=0.03

.control
set num_threads=1
set wr_singlescale
option method=gear reltol=1e-4
op
wrdata op_comparator.txt v(xdut.xpre) v(xdut.ypre)
noise v(pre) vinp {sweep}
setplot previous
wrdata noise_comparator.txt onoise_spectrum
ac {low}
wrdata gain_comparator.txt mag(v(pre))
echo "model_noise: comparator done"
.endc
.end
"""


def integrated_variance(freq, psd):
    """Integral of a power spectral density (V^2/Hz) over its frequencies.

    The trapezoids are taken in log frequency, where a spectrum sampled per
    decade is smooth. A spectrum that has not rolled off by the top of the band
    fails, judged by the 1/f^2 tail it would leave, psd*f at the last point.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or freq.size != psd.size:
        raise MeasureError("a spectrum needs equal frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise MeasureError("a spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("spectrum frequencies must be positive and rise")
    if np.any(psd < 0):
        raise MeasureError("a noise density is negative")
    log_f = np.log(freq)
    weighted = psd * freq
    total = float(np.sum(np.diff(log_f) * (weighted[1:] + weighted[:-1]) / 2))
    if total <= 0:
        raise MeasureError("the spectrum integrates to zero")
    tail = weighted[-1] / total
    if tail > TAIL_LIMIT:
        raise MeasureError(f"the spectrum has not rolled off at {freq[-1]:.3g} Hz "
                           f"(a 1/f^2 tail would add {tail:.1%})")
    return total


def referred_rms(variance, gain):
    """RMS noise at the input, from the output variance and the gain to the output."""
    if not (math.isfinite(variance) and variance > 0):
        raise MeasureError(f"output variance {variance!r} is not positive")
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"gain {gain!r} is not positive")
    return math.sqrt(variance) / gain


def read_spectrum(path):
    """Frequency and power density from a wrdata file of onoise_spectrum (V/sqrt(Hz))."""
    freq, density = measure.read_wrdata(path, columns=2)
    return freq, density ** 2


def read_gain(path, name):
    _, gain = measure.read_wrdata(path, columns=2)
    value = float(gain[0])
    low, high = GAIN_LIMITS[name]
    if not low <= value <= high:
        raise MeasureError(f"{path}: gain {value:.4g} outside {low:g} to {high:g}, the configuration is wrong")
    return value


def check_int1_op(path, config):
    data = measure.read_wrdata(path, columns=7)
    values = dict(zip(["x1p", "x1n", "topp", "topn", "botp", "botn"], data[1:, 0]))
    for node, expected, tolerance in INT1_CHECKS[config]:
        if abs(values[node] - expected) > tolerance:
            raise MeasureError(f"{path}: {node} = {values[node]:.3f} V in {config}, "
                               f"expected {expected} V within {tolerance} V")
    split = values["x1p"] - values["x1n"]
    if abs(split) > OUTPUT_SPLIT_V:
        raise MeasureError(f"{path}: outputs {split:.3f} V apart in {config}")
    return values


def check_comparator_op(path, vdd):
    data = measure.read_wrdata(path, columns=3)
    xpre, ypre = data[1, 0], data[2, 0]
    if abs(xpre - ypre) > PREAMP_SPLIT_V:
        raise MeasureError(f"{path}: preamplifier outputs {xpre:.3f} and {ypre:.3f} V are not balanced")
    for value in (xpre, ypre):
        if not 0.2 < value < vdd - 0.2:
            raise MeasureError(f"{path}: a preamplifier output sits at {value:.3f} V, near a rail")
    return xpre, ypre


def contains_cells(netlist, cells):
    text = Path(netlist).read_text()
    missing = [cell for cell in cells
               if re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M | re.I) is None]
    if missing:
        raise MeasureError(f"{netlist} defines no {', '.join(missing)}")


def header_vdd(header):
    found = re.search(r"^\s*\.param\b.*?\bvdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if found is None:
        raise MeasureError(f"{header} sets no vdd")
    return float(found.group(1))


def run_decks(decks, env):
    """Run the decks side by side, two at most, and fail on any sign of a bad run."""
    processes = []
    for folder, deck in decks:
        log = open(folder / "ngspice.log", "w")
        processes.append((folder, log, subprocess.Popen(
            ["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for folder, log, process in processes:
        try:
            process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            failed.append(f"{folder} (over {TIMEOUT_S} s)")
        log.close()
        text = (folder / "ngspice.log").read_text()
        bad = re.search(r"(?im)^.*(error|aborted|no such vector|fatal|singular|timestep too small).*$", text)
        if process.returncode != 0 or bad:
            reason = bad.group(0).strip() if bad else f"exit {process.returncode}"
            failed.append(f"{folder / 'ngspice.log'} ({reason})")
    if failed:
        raise MeasureError("ngspice failed: " + "; ".join(failed))


# The limiter pairs across Cf1 and Cf2, by the nets that they join (schematic and extracted int1)
LIMITED_PAIRS = ({"sump", "outn"}, {"sumn", "outp"}, {"sump", "x1p"}, {"sumn", "x1n"})
DEVICE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_nmos\b", re.I)


def without_limiters(netlist_text):
    """The netlist without the diode-connected limiters across the integrators' feedback caps, and their count.

    They carry no current and make no noise at the operating point, where they
    have no voltage across them, but with them in, no operating point was
    found at ss_cold and ff_cold: every gmin and source step failed, and the
    transient operating point stopped with the outputs near 0.9 V.
    """
    kept = []
    removed = 0
    for line in netlist_text.splitlines(keepends=True):
        match = DEVICE.match(line)
        if match:
            drain, gate, source = (node.lower() for node in match.groups())
            if gate == drain and {drain, source} in LIMITED_PAIRS:
                removed += 1
                continue
        kept.append(line)
    return "".join(kept), removed


def noise_estimates(header: Path, netlist: Path, run_dir: Path, env: dict) -> dict:
    """Every noise term of the model: .noise runs with the clocked switches held static, and kT/C figures.

    The first integrator's terms are at the converter's differential input,
    the second integrator's at its own input, and the adder's and the
    comparator's (preamplifier with the latch in reset, and the latch) at
    the adder output.
    """
    header, netlist, run_dir = Path(header), Path(netlist), Path(run_dir)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    contains_cells(netlist, INT1_CELLS + COMPARATOR_CELLS)
    vdd = header_vdd(header)

    # leave the limiters out of the first integrator's deck
    run_dir.mkdir(parents=True, exist_ok=True)
    text, removed = without_limiters(netlist.read_text())
    print(f"noise: {removed} limiter devices left out of the first integrator's deck", file=sys.stderr)
    unlimited = run_dir / "cells_without_limiters.spice"
    unlimited.write_text(text)

    # write one deck per block
    int1_dir = run_dir / "noise_int1"
    comparator_dir = run_dir / "noise_comparator"
    decks = []
    for folder, text in ((int1_dir, int1_deck(header.resolve(), unlimited.resolve())),
                         (comparator_dir, comparator_deck(header.resolve(), netlist.resolve()))):
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.txt"):
            old.unlink()
        deck = folder / "noise.sp"
        deck.write_text(text)
        decks.append((folder, deck))

    # run both side by side
    print(f"noise: running {len(decks)} .noise decks in {run_dir}", file=sys.stderr)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    run_decks(decks, env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"noise: ngspice took {cpu:.1f} s of CPU, {time.time() - wall:.1f} s of wall time",
          file=sys.stderr)

    return model_terms(header, figures(int1_dir, comparator_dir, vdd))


def figures(int1_dir, comparator_dir, vdd):
    """Read the runs' files and refer both spectra to their inputs.

    The first integrator's two phases are summed as one spectrum at the
    converter's input. Its part below half the clock is kept as a table,
    which the model turns into a sequence over the whole record, and the
    part above folds into every sample as white noise.
    """
    int1_dir, comparator_dir = Path(int1_dir), Path(comparator_dir)

    # refer both phases of int1 to the input
    referred = None
    for config in ("phi1", "phi2"):
        check_int1_op(int1_dir / f"op_{config}.txt", config)
        freq, psd = read_spectrum(int1_dir / f"noise_{config}.txt")
        gain = read_gain(int1_dir / f"gain_{config}.txt", config)
        variance = referred_rms(integrated_variance(freq, psd), gain) ** 2
        print(f"noise: {config} {variance:.4g} V^2 at the input, gain {gain:.4f}", file=sys.stderr)
        if referred is None:
            frequency, referred = freq, psd / gain ** 2
        elif freq.shape != frequency.shape or not np.allclose(freq, frequency):
            raise MeasureError(f"{int1_dir}: the two phases' spectra have different frequencies")
        else:
            referred = referred + psd / gain ** 2
    low_hz, low_density, white = split_spectrum(frequency, referred, model.CLOCK_HZ / 2)

    # refer the comparator's preamplifier to its own input
    check_comparator_op(comparator_dir / "op_comparator.txt", vdd)
    freq, psd = read_spectrum(comparator_dir / "noise_comparator.txt")
    gain = read_gain(comparator_dir / "gain_comparator.txt", "comparator")
    comparator = referred_rms(integrated_variance(freq, psd), gain)
    print(f"noise: comparator preamplifier gain {gain:.3f}", file=sys.stderr)

    return {"int1_noise_v": math.sqrt(white),
            "int1_spectrum_hz": tuple(float(value) for value in low_hz),
            "int1_spectrum_v2_hz": tuple(float(value) for value in low_density),
            "int1_total_noise_v": math.sqrt(integrated_variance(frequency, referred)),
            "preamplifier_noise_v": comparator,
            "preamplifier_gain": gain}


def split_spectrum(freq, psd, corner_hz):
    """The points of a spectrum below corner_hz, and the variance at and above it."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    low = freq < corner_hz
    if np.count_nonzero(low) < 2 or np.count_nonzero(~low) < 2:
        raise MeasureError(f"the spectrum needs two points or more on each side of {corner_hz:.4g} Hz")
    return freq[low], psd[low], integrated_variance(freq[~low], psd[~low])


def header_temperature(header):
    found = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if found is None:
        raise MeasureError(f"{header} sets no temperature")
    return float(found.group(1))


def hand_estimates(temperature_c, preamplifier_gain):
    """kT/C estimates of the terms that no .noise run here covers, in volts rms.

    int2_noise_v: kT/C of Cs2 sampled in phi1 and passed on in phi2, both
    sides, at the second integrator's input. adder_noise_v: the adder's sum
    node reset in phi_a and its plates sampled at the end of phi2, both
    sides, at the adder output. latch_noise_v: kT/C of the StrongARM's
    integration nodes, both sides, referred through the preamplifier's gain
    to the comparator input.
    """
    if not (math.isfinite(temperature_c) and -273.15 < temperature_c < 500):
        raise MeasureError(f"temperature {temperature_c!r} C is not usable")
    if not (math.isfinite(preamplifier_gain) and preamplifier_gain > 0):
        raise MeasureError(f"preamplifier gain {preamplifier_gain!r} is not positive")
    kt = BOLTZMANN * (temperature_c + 273.15)
    return {"int2_noise_v": math.sqrt(4 * kt / CS2_F),
            "adder_noise_v": math.sqrt(4 * kt / ADDER_NODE_F),
            "latch_noise_v": math.sqrt(2 * kt / LATCH_NODE_F) / preamplifier_gain}


def model_terms(header, measured):
    """Every noise term of the model, the .noise figures and the hand estimates together."""
    terms = dict(measured)
    terms.update(hand_estimates(header_temperature(header), measured["preamplifier_gain"]))
    terms["comparator_noise_v"] = math.hypot(terms["preamplifier_noise_v"], terms["latch_noise_v"])
    return terms
