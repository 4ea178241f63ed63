"""model bench: fits the model to block simulations at one corner, then runs the whole comparator."""

import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ninecornercomp import measure
from ninecornercomp.lengths import SizeError
from ninecornercomp.model import Comparator, ModelError, NoisePair, input_noise, integrated_noise, pair_term, power_fit
from ninecornercomp.model import step_fit, tanh_fit, trim_shifts, trimmed_residuals
from ninecornercomp.model import TEMPERATURE_ENDS, TRIM_CODES, TRIM_TEMPERATURE, yield_within
from ninecornercomp.netlist import read as read_netlist

ROOT = Path(__file__).resolve().parent.parent
OVERDRIVES_MV = (2.5, 5, 10, 20, 50, 100)
OFFSET_LIMIT_MV = 3.0


class BenchError(Exception):
    pass


# decks

def prefix(title, header, netlist, extra=()):
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT}/benches/fixture.spice"]
    lines += [f".include {path}" for path in extra]
    lines += [".options reltol=1e-4 itl1=1000 itl2=1000", ""]
    return "\n".join(lines) + "\n"


SUPPLY_AND_BIAS = """\
vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
xref vrs 0 ibias reference
xbias vdd 0 ibias vbp vbpc vbn vbnc bias

* wire loads of the top level
xcw_vbp vbp 0 cparasitic c=8f
xcw_vbpc vbpc 0 cparasitic c=6f
xcw_vbn vbn 0 cparasitic c=6f
xcw_vbnc vbnc 0 cparasitic c=6f
xcw_ioutp ioutp 0 cparasitic c=5f
xcw_ioutn ioutn 0 cparasitic c=5f
xcw_hout hout 0 cparasitic c=3f
"""

LOAD_STAGE = """\
vip ioutp foldp dc 0
vin ioutn foldn dc 0
xhysteresis vdd 0 ioutp ioutn vbp 0 hout hysteresis
xbuffer vdd 0 hout out buffer
xload vdd 0 out load

.control
set wr_singlescale
set wr_vecnames
"""

PREAMP = """\
* preamp with the trim cell at code zero and the hysteresis stage as load, clamp released, its
* output currents through vip and vin, and vsink in its sink gate line for the sinks' gm
vcm cm 0 {vcm}
xdrive cm vid inp inn 0 drive
* vid carries the sweeps and the AC source, vstep the step from 0 at t = 0, as in the benches
vid vid vpattern dc 0 ac 1
vstep vpattern 0 dc 0 pwl(0 0 1n -0.15 200n -0.15 201n 0.02 400n 0.02)
vsink vbn vbn_preamp dc 0
xtrim vdd 0 vbp vbpc vbn vbnc 0 0 0 0 0 0 0 trimp trimn trim
xpreamp vdd 0 inp inn foldp foldn vbp vbpc vbn_preamp vbnc trimp trimn preamp
""" + LOAD_STAGE + """op
let common = (v(ioutp) + v(ioutn)) / 2
echo "balance_common = $&common"

dc vid -0.3 0.3 0.004
let x = v(vid)
let vd = v(ioutn) - v(ioutp)
let vp = v(ioutp)
let ip = i(vip)
let di = i(vip) - i(vin)
wrdata preamp_dc.txt x vd vp ip di

dc vsink -0.002 0.002 0.001
let ip = i(vip)
let iq = i(vin)
wrdata preamp_sink.txt ip iq

ac dec 20 1k 10g
let gain = mag(v(ioutn) - v(ioutp))
wrdata preamp_ac.txt gain

tran 0.1n 400n
let vd = v(ioutn) - v(ioutp)
wrdata preamp_step.txt vd

rusage totalcputime
.endc
.end
"""

DECISION = """\
* decision stage driven from its own inputs: the diode nodes held at the balanced common
* mode less and plus half of vd, which rises with the comparator's input
vsweep vd 0 dc 0
bp ioutp 0 v = {common} - 0.5 * v(vd)
bn ioutn 0 v = {common} + 0.5 * v(vd)
xhysteresis vdd 0 ioutp ioutn vbp 0 hout hysteresis
xbuffer vdd 0 hout out buffer
xload vdd 0 out load

.control
set wr_singlescale
set wr_vecnames
"""

DECISION_SWEEPS = """\
dc vsweep -0.2 0.2 0.0005
let vd = v(vd)
let out = v(out)
let vdd = v(vdd)
wrdata decision_up.txt vd out vdd
dc vsweep 0.2 -0.2 -0.0005
let vd = v(vd)
let out = v(out)
let vdd = v(vdd)
wrdata decision_down.txt vd out vdd
rusage totalcputime
.endc
.end
"""

# device gm just below the upper trip point, reached from below
DECISION_PROBE = """\
dc vsweep -0.2 {probe} 0.0005
foreach device decp decn
  let gm = @n.xhysteresis.x{$device}.nsg13_hv_pmos[gm]
  echo "gm_{$device} = $&gm"
end
foreach device diodep dioden crossp crossn
  let gm = @n.xhysteresis.x{$device}.nsg13_hv_nmos[gm]
  echo "gm_{$device} = $&gm"
end
rusage totalcputime
.endc
.end
"""

# The preamp and diode nodes as the model sees them: the input pattern of the comparator bench
# through v(x) = saturation tanh(gain x / saturation) and one pole of time constant tau.
DECISION_STEP = """\
.param od=0.01
vx x 0 pwl(0 {low} 20n {low} 21n {{{upper}+od}} 170n {{{upper}+od}} 171n {high} 270n {high}
+ 271n {{{lower}-od}} 420n {{{lower}-od}})
btarget target 0 v = {saturation} * tanh({gain} * v(x) / {saturation})
rpole target vd 1k
cpole vd 0 {capacitance}
bp ioutp 0 v = {common} - 0.5 * v(vd)
bn ioutn 0 v = {common} + 0.5 * v(vd)
xhysteresis vdd 0 ioutp ioutn vbp 0 hout hysteresis
xbuffer vdd 0 hout out buffer
xload vdd 0 out load
.options method=gear

.control
set wr_singlescale
set wr_vecnames
{steps}rusage totalcputime
.endc
.end
"""

# the decision-step pattern's windows (s): each step holds 150 ns, five times the slowest
# regeneration seen (29 ns at ff_hot, 2.5 mV), after 20 ns at 100 mV below the band and 100 ns
# above it; the windows were 500 ns, with 200 ns above the band, until CI time was cut
RISE_WINDOW = (20e-9, 170e-9)
FALL_WINDOW = (270e-9, 420e-9)

STEP = """\
alterparam od = {overdrive:g}
reset
tran 0.25n 420n
let vd = v(vd)
let hout = v(hout)
let out = v(out)
let vdd = v(vdd)
wrdata decision_step_{index}.txt vd hout out vdd
"""

BUFFER = """\
* the buffer into the specified load, its input at the push-pull's slew
vin hout 0 pwl(0 0 20n 0 {edge_end} {vdd} 520n {vdd} {fall_end} 0 1020n 0)
xbuffer vdd 0 hout out buffer
xload vdd 0 out load
xcw_hout2 hout 0 cparasitic c=3f

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 1020n
let hout = v(hout)
let out = v(out)
let vdd = v(vdd)
wrdata buffer.txt hout out vdd
rusage totalcputime
.endc
.end
"""


# The pairs that make the preamp's noise, each as (cell, device, its partner, device type), at
# balance, with the trim cell at code zero. The operating point comes from the schematics, whose
# device names the probes need; the layout's wiring capacitance does not move it.
NOISE_PAIRS = {
    "input_pair": ("preamp", "xinp", "xinn", "pmos"),
    "fold_sinks": ("preamp", "xsinkp", "xsinkn", "nmos"),
    "diode_loads": ("hysteresis", "xloadp", "xloadn", "pmos"),
    "trim_pair": ("preamp", "xtrimp", "xtrimn", "pmos"),
}

# the drive subcircuit of the benches' fixture puts 1 kOhm in series with each input
SOURCE_RESISTANCE = 2e3

NOISE_PROBE = """\
vcm cm 0 {vcm}
xdrive cm vid inp inn 0 drive
vid vid 0 dc 0
xtrim vdd 0 vbp vbpc vbn vbnc 0 0 0 0 0 0 0 trimp trimn trim
xpreamp vdd 0 inp inn ioutp ioutn vbp vbpc vbn vbnc trimp trimn preamp
xhysteresis vdd 0 ioutp ioutn vbp 0 hout hysteresis
xbuffer vdd 0 hout out buffer
xload vdd 0 out load

.control
op
"""

PROBE = """\
let value = @n.x{cell}.{device}.nsg13_hv_{kind}[{quantity}]
echo "{device}_{quantity} = $&value"
"""

# The trim cell on the preamp, the hysteresis stage as load: the differential output current
# against the input at code zero, and against the code at zero input. The fixture's code
# subcircuit floors v(mag), which can settle a hair below its integer (32 - 3e-11 at code -32,
# ss_cold, 27 C) and then gives the bits of the code below. This decoder floors half a count
# above, and the bits are written out and checked against the code.
TRIM = """\
.subckt model_code vdd vss code trim0 trim1 trim2 trim3 trim4 trim5 trimsign
bmag mag vss v = min(63, floor(abs(v(code, vss)) + 0.5)) + 0.5
b0 trim0 vss v = v(vdd, vss) * (floor(v(mag, vss) / 1) - 2 * floor(v(mag, vss) / 2))
b1 trim1 vss v = v(vdd, vss) * (floor(v(mag, vss) / 2) - 2 * floor(v(mag, vss) / 4))
b2 trim2 vss v = v(vdd, vss) * (floor(v(mag, vss) / 4) - 2 * floor(v(mag, vss) / 8))
b3 trim3 vss v = v(vdd, vss) * (floor(v(mag, vss) / 8) - 2 * floor(v(mag, vss) / 16))
b4 trim4 vss v = v(vdd, vss) * (floor(v(mag, vss) / 16) - 2 * floor(v(mag, vss) / 32))
b5 trim5 vss v = v(vdd, vss) * (floor(v(mag, vss) / 32) - 2 * floor(v(mag, vss) / 64))
bsign trimsign vss v = v(vdd, vss) * (v(code, vss) < -0.5 ? 1 : 0)
.ends model_code

vcm cm 0 {vcm}
xdrive cm vid inp inn 0 drive
vid vid 0 dc 0
vcode code 0 dc 0
xcode vdd 0 code trim0 trim1 trim2 trim3 trim4 trim5 trimsign model_code
xtrim vdd 0 vbp vbpc vbn vbnc trim0 trim1 trim2 trim3 trim4 trim5 trimsign trimp trimn trim
xpreamp vdd 0 inp inn foldp foldn vbp vbpc vbn vbnc trimp trimn preamp
""" + LOAD_STAGE + """foreach temperature {temperatures}
  option temp = $temperature
  dc vid -0.03 0.03 0.0001
  let x = v(vid)
  let di = i(vip) - i(vin)
  wrdata trim_input_{$temperature}.txt x di
  dc vcode -63 63 1
  let code = v(code)
  let di = i(vip) - i(vin)
  let ladder = v(trimn) - v(trimp)
  let b0 = v(trim0)
  let b1 = v(trim1)
  let b2 = v(trim2)
  let b3 = v(trim3)
  let b4 = v(trim4)
  let b5 = v(trim5)
  let bsign = v(trimsign)
  let vdd = v(vdd)
  wrdata trim_code_{$temperature}.txt code di ladder b0 b1 b2 b3 b4 b5 bsign vdd
end
rusage totalcputime
.endc
.end
"""


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    output = log.read_text(errors="replace")
    problems = [line for line in output.splitlines()
                if line.startswith(("Error", "doAnalyses")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({shown}); see {log}")
    return output


def echoed(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            value = float(words[2])
            if not math.isfinite(value):
                break
            return value
    raise BenchError(f"the deck printed no finite {name}")


def table(folder, name):
    return measure.read_table(folder / name)


def slope_at_zero(x, y, points=3):
    near = np.argsort(np.abs(x))[:points]
    return np.polyfit(x[near], y[near], 1)[0]


def conductance_at_balance(x, voltage, current, points=3):
    """The diode load's conductance, its current against its voltage at the sweep points nearest
    to a zero input (not nearest to a zero voltage)."""
    near = np.argsort(np.abs(x))[:points]
    return abs(np.polyfit(voltage[near], current[near], 1)[0])


# block simulations

def preamp_block(folder, start, vdd):
    output = run(folder, "preamp", start + SUPPLY_AND_BIAS + PREAMP)
    common = echoed(output, "balance_common")
    transfer = table(folder, "preamp_dc.txt")
    x, vd_dc = transfer["x"], transfer["vd"]
    gain, saturation = tanh_fit(x, vd_dc)
    transconductance = abs(slope_at_zero(x, transfer["di"]))
    load = conductance_at_balance(x, transfer["vp"], transfer["ip"])
    sink = table(folder, "preamp_sink.txt")
    shift = np.array([-0.002, -0.001, 0.0, 0.001, 0.002])
    if len(sink["ip"]) != len(shift):
        raise BenchError("preamp_sink.txt: expected five points")
    sink_gm = (abs(np.polyfit(shift, sink["ip"], 1)[0]) + abs(np.polyfit(shift, sink["iq"], 1)[0])) / 2

    # the diode nodes' pole from the AC gain: the frequency where it falls to 1/sqrt(2)
    response = table(folder, "preamp_ac.txt")
    frequency, magnitude = measure.increasing(response, "frequency"), response["gain"]
    low = magnitude[0]
    below = np.nonzero(magnitude < low / math.sqrt(2))[0]
    if len(below) == 0:
        raise BenchError("preamp_ac.txt: the gain never falls 3 dB")
    index = below[0]
    pole = np.exp(np.interp(-(low / math.sqrt(2)), -magnitude[index - 1:index + 1],
                            np.log(frequency[index - 1:index + 1])))
    tau = 1 / (2 * math.pi * pole)

    # The diode nodes' step response from -150 to +20 mV, normalised between its start and the
    # DC transfer's value at +20 mV. The decision stage flips near 90 % and kicks the diode
    # nodes, so the fit stops there.
    step = table(folder, "preamp_step.txt")
    time, vd = measure.increasing(step, "time"), step["vd"]
    before = vd[(time > 190e-9) & (time < 199e-9)]
    if len(before) == 0 or time[-1] < 390e-9:
        raise BenchError("preamp_step.txt: the run does not span the step")
    final = float(np.interp(0.02, x, vd_dc))
    normal = (vd - before[-1]) / (final - before[-1])
    after = time > 201e-9
    lag, tau_step = step_fit(time[after] - 201e-9, normal[after])

    return {"common": common, "gain": gain, "saturation": saturation, "tau": tau_step, "lag": lag,
            "ac_tau": tau, "low_gain": low,
            "gm_pair": transconductance, "gm_sink": sink_gm, "gm_load": load}


def noise_pairs(folder, start, netlist):
    """Each noise pair's operating point, the mean of its two devices."""
    text = start + SUPPLY_AND_BIAS + NOISE_PROBE
    for cell in ("trim", "preamp", "hysteresis"):
        text = schematic_copy(folder, cell, text)
    for cell, first, second, kind in NOISE_PAIRS.values():
        for device in (first, second):
            for quantity in ("gm", "gmb", "ids"):
                text += PROBE.format(cell=cell, device=device, kind=kind, quantity=quantity)
    output = run(folder, "noise_probe", text + "rusage totalcputime\n.endc\n.end\n")
    pairs = {}
    for name, (cell, first, second, kind) in NOISE_PAIRS.items():
        width, length = device_sizes(netlist, cell, (first,))[first]
        values = {quantity: [echoed(output, f"{device}_{quantity}") for device in (first, second)]
                  for quantity in ("gm", "gmb", "ids")}
        gm = float(np.mean(values["gm"]))
        pairs[name] = NoisePair(gm, gm + float(np.mean(values["gmb"])), float(np.mean(np.abs(values["ids"]))),
                                width, length)
    return pairs


# trim

def decoded_codes(sweep):
    """The code that each point's bits stand for, sign and magnitude."""
    high = sweep["vdd"] / 2
    magnitude = sum((sweep[f"b{bit}"] > high) * 2**bit for bit in range(6))
    return np.where(sweep["bsign"] > high, -magnitude, magnitude)


def code_currents(folder, temperature):
    """Output current and ladder voltage of every code from -63 to 63; each point's bits must
    stand for its code."""
    sweep = table(folder, f"trim_code_{temperature:g}.txt")
    codes = np.rint(sweep["code"]).astype(int)
    if list(codes) != list(range(-TRIM_CODES, TRIM_CODES + 1)):
        raise BenchError(f"{sweep.name}: the sweep does not run through -63 to 63")
    wrong = codes[decoded_codes(sweep) != codes]
    if len(wrong):
        raise BenchError(f"{sweep.name}: the bits stand for another code at {', '.join(map(str, wrong[:5]))}")
    return codes, sweep["di"], sweep["ladder"]


def trim_block(folder, start, corner_temperature):
    """Trip-point shift against code at each temperature: the step, the smallest and largest
    single step, and the ladder's unit voltage at the trim pair's gates."""
    temperatures = sorted({TEMPERATURE_ENDS[0], TRIM_TEMPERATURE, TEMPERATURE_ENDS[1], corner_temperature})
    deck = TRIM.replace("{temperatures}", " ".join(f"{value:g}" for value in temperatures))
    run(folder, "trim", start + SUPPLY_AND_BIAS + deck)
    results = {}
    for temperature in temperatures:
        transfer = table(folder, f"trim_input_{temperature:g}.txt")
        codes, currents, ladders = code_currents(folder, temperature)
        shifts = trim_shifts(currents, transfer["x"], transfer["di"])
        step = (shifts[-1] - shifts[0]) / (2 * TRIM_CODES)
        if step <= 0:
            raise BenchError(f"trim at {temperature:g} C: positive codes lower the trip points")
        results[temperature] = {"step": step, "smallest": float(np.min(np.diff(shifts))),
                                "largest": float(np.max(np.diff(shifts))),
                                "unit": (ladders[-1] - ladders[0]) / (2 * TRIM_CODES)}
    return results


def recorded_offsets(path, corner):
    """Each mismatch sample's offset (mV) at both temperature ends, by common mode, from the
    record of make mc; a sample missing at either end is left out."""
    offsets = {}
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    rows = csv.DictReader(lines)
    if rows.fieldnames is None or not {"corner", "temp", "vcm", "sample", "offset_mv"} <= set(rows.fieldnames):
        raise BenchError(f"{path}: no header with corner, temp, vcm, sample and offset_mv")
    for number, row in enumerate(rows, 2):
        if row["corner"] != corner:
            continue
        try:
            temperature, vcm, sample, offset = (float(row[key]) for key in ("temp", "vcm", "sample", "offset_mv"))
        except (TypeError, ValueError):
            raise BenchError(f"{path}: cannot read row {number} ({row})") from None
        if temperature in TEMPERATURE_ENDS:
            offsets.setdefault(vcm, {}).setdefault(sample, {})[temperature] = offset
    if not offsets:
        raise BenchError(f"{path}: no samples of {corner} at {TEMPERATURE_ENDS[0]:g} and {TEMPERATURE_ENDS[1]:g} C")
    pairs = {}
    for vcm, samples in offsets.items():
        both = [values for values in samples.values() if len(values) == 2]
        pairs[vcm] = (np.array([values[TEMPERATURE_ENDS[0]] for values in both]),
                      np.array([values[TEMPERATURE_ENDS[1]] for values in both]))
    return pairs


def residuals(record, corner, trim):
    """Predicted residual sigma at both ends for each common mode of the record; the worst."""
    steps = tuple(1000 * trim[temperature]["step"]
                  for temperature in (TEMPERATURE_ENDS[0], TRIM_TEMPERATURE, TEMPERATURE_ENDS[1]))
    points = {vcm: trimmed_residuals(cold, hot, steps) for vcm, (cold, hot) in recorded_offsets(record, corner).items()}
    return max(points.values(), key=lambda point: max(point["cold"], point["hot"]))


def decision_trip(folder, name, direction):
    sweep = table(folder, name)
    vd, out, vdd = sweep["vd"], sweep["out"], sweep["vdd"]
    position, sense = measure.crossings(out, vdd / 2)
    wanted = position[sense == direction]
    if len(wanted) == 0:
        raise BenchError(f"{name}: out never crosses vdd/2 {'upward' if direction > 0 else 'downward'}")
    # latest crossing, as in the trip sweeps: a branch can be left early, never late
    return measure.at(wanted[-1], vd)


def schematic_copy(folder, cell, text):
    """The deck with one cell from its schematic, under a name of its own, since an extracted cell
    numbers its devices afresh and device probes need the schematic's names. The probes read
    operating-point values, which the layout's wiring does not change."""
    source = (ROOT / "cells" / f"{cell}.spice").read_text()
    if source.count(f".subckt {cell} ") != 1 or len(re.findall(rf"^\.ends {cell}$", source, re.M)) != 1:
        raise BenchError(f"cells/{cell}.spice: expected one subcircuit {cell}")
    renamed = source.replace(f".subckt {cell} ", f".subckt {cell}_schematic ")
    renamed = re.sub(rf"^\.ends {cell}$", f".ends {cell}_schematic", renamed, flags=re.M)
    (folder / f"{cell}_schematic.spice").write_text(renamed)
    instances = re.findall(rf"^x\S+ .* {cell}\n", text, re.M)
    if len(instances) != 1:
        raise BenchError(f"the deck has no single {cell} instance")
    include = f".include {folder / f'{cell}_schematic.spice'}\n"
    return text.replace(instances[0], include + instances[0][:-len(cell) - 1] + f"{cell}_schematic\n")


def decision_block(folder, start, preamp):
    # a first pass finds the trip points, a second probes gm just below the upper one
    text = (start + SUPPLY_AND_BIAS + DECISION).replace("{common}", f"{preamp['common']:.6g}")
    run(folder, "decision_dc", text + DECISION_SWEEPS)
    trip_up = decision_trip(folder, "decision_up.txt", +1)
    trip_down = decision_trip(folder, "decision_down.txt", -1)
    probe = math.floor((trip_up - 0.002) / 0.0005) * 0.0005
    output = run(folder, "decision_probe", schematic_copy(folder, "hysteresis", text)
                 + DECISION_PROBE.replace("{probe}", f"{probe:.6g}"))
    gm = {device: echoed(output, f"gm_{device}") for device in
          ("decp", "decn", "diodep", "dioden", "crossp", "crossn")}
    return trip_up, trip_down, gm


def edge_times(step, threshold, sense, start, stop):
    """Crossing of vd through threshold, then of hout and out through vdd/2, one edge."""
    time = measure.increasing(step, "time")
    inside = (time >= start) & (time <= stop)
    moments = []
    for signal, level in ((step["vd"], np.full_like(time, threshold)), (step["hout"], step["vdd"] / 2),
                          (step["out"], step["vdd"] / 2)):
        position, direction = measure.crossings(signal[inside] - level[inside], 0.0)
        wanted = position[direction == sense]
        if len(wanted) == 0:
            raise BenchError(f"{step.name}: an edge between {start * 1e9:.4g} and {stop * 1e9:.4g} ns is missing")
        moments.append(measure.at(wanted[0], time[inside]))
        start = moments[-1]
        inside = (time >= start) & (time <= stop)
    return moments


def regeneration(folder, start, preamp, trip_up, trip_down):
    model = Comparator(preamp["gain"], preamp["saturation"], 0, preamp["tau"], trip_up, trip_down,
                       (0, 0, 1), (0, 0, 1), 0, 0)
    upper, lower = model.trip_points()
    values = {"low": f"{lower - 0.1:.6g}", "high": f"{upper + 0.1:.6g}", "upper": f"{upper:.6g}",
              "lower": f"{lower:.6g}", "saturation": f"{preamp['saturation']:.6g}",
              "gain": f"{preamp['gain']:.6g}", "capacitance": f"{preamp['tau'] / 1e3:.6g}",
              "common": f"{preamp['common']:.6g}",
              "steps": "".join(STEP.format(index=index, overdrive=value / 1000)
                               for index, value in enumerate(OVERDRIVES_MV))}
    text = start + SUPPLY_AND_BIAS + DECISION_STEP
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    text = text.replace("{{", "{").replace("}}", "}")
    run(folder, "decision_step", text)

    drives = {+1: [], -1: []}
    delays = {+1: [], -1: []}
    slews, buffers = [], {+1: [], -1: []}
    for index, overdrive in enumerate(OVERDRIVES_MV):
        step = table(folder, f"decision_step_{index}.txt")
        for sense, threshold, window, final in ((+1, trip_up, RISE_WINDOW, upper + overdrive / 1000),
                                                (-1, trip_down, FALL_WINDOW, lower - overdrive / 1000)):
            cross, hout, out = edge_times(step, threshold, sense, *window)
            drives[sense].append(abs(model.diode_nodes(final) - threshold))
            delays[sense].append(hout - cross)
            buffers[sense].append(out - hout)
        if overdrive == 10:
            time = measure.increasing(step, "time")
            hout_wave, vdd = step["hout"], step["vdd"][0]
            rising = (time > RISE_WINDOW[0]) & (time < RISE_WINDOW[1])
            t_low = measure.at(measure.crossings(hout_wave[rising], 0.1 * vdd)[0][0], time[rising])
            t_high = measure.at(measure.crossings(hout_wave[rising], 0.9 * vdd)[0][0], time[rising])
            slews.append(t_high - t_low)
    rise = power_fit(drives[+1], delays[+1])
    fall = power_fit(drives[-1], delays[-1])
    measured = {sense: list(zip(drives[sense], delays[sense], buffers[sense])) for sense in (+1, -1)}
    return rise, fall, slews[0] / 0.8, measured


def buffer_block(folder, start, vdd, edge):
    text = start + "vsup vdd 0 {vdd}\n" + BUFFER.replace("{edge_end}", f"{20e-9 + edge:.6g}") \
        .replace("{fall_end}", f"{520e-9 + edge:.6g}").replace("{vdd}", f"{vdd:.6g}")
    run(folder, "buffer", text)
    wave = table(folder, "buffer.txt")
    time = measure.increasing(wave, "time")
    delays = []
    for sense, window in ((+1, (0, 500e-9)), (-1, (500e-9, 1020e-9))):
        inside = (time >= window[0]) & (time <= window[1])
        moments = []
        for signal in (wave["hout"], wave["out"]):
            position, direction = measure.crossings(signal[inside], vdd / 2)
            wanted = position[direction == sense]
            if len(wanted) == 0:
                raise BenchError(f"buffer.txt: no {'rise' if sense > 0 else 'fall'} in {window}")
            moments.append(measure.at(wanted[0], time[inside]))
        delays.append(moments[1] - moments[0])
    return delays


# the whole comparator, as the comparator bench defines overdrive and delay

def bench_deck(start, name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    # the prefix includes the fixture; the deck's other includes are resolved from benches/
    body = [f".include {(ROOT / 'benches' / line.split()[1]).resolve()}" if line.lower().startswith(".include")
            else line for line in deck[1:] if line.split()[:2] != [".include", "fixture.spice"]]
    text = start.replace(start.splitlines()[0], deck[0], 1)
    return text + "\n".join(body) + "\n"


def noise_run(folder, start):
    """The noise bench's deck and its integral over the same band."""
    run(folder, "noise", bench_deck(start, "noise"))
    spectrum = table(folder, "noise.txt")
    return integrated_noise(measure.increasing(spectrum, "frequency"), spectrum["inoise"])


def comparator_run(folder, start):
    run(folder, "comparator", bench_deck(start, "comparator"))
    upper, lower = measure.trip_points(folder)
    steps = measure.read_table(folder / "steps.txt")
    delays = {}
    for pair, overdrive in enumerate(measure.OVERDRIVES_MV):
        try:
            delays[overdrive] = max(measure.pair_delays(steps, upper, lower, pair))
        except measure.Missing:
            if overdrive != 5:
                raise
    return upper - lower, delays


# sizes and mismatch

def device_sizes(netlist, cell, names):
    """W and L in um of named devices of one cell, as simulated.
    An extracted cell's devices are renumbered, so its sizes come from cells/, which its layout
    is drawn from; a schematic, ours or a resized copy, gives its own."""
    try:
        devices = netlist_devices(netlist, cell)
        source = netlist
        if not any(name in devices for name in names):
            source = ROOT / "cells" / f"{cell}.spice"
            devices = netlist_devices(source, cell)
    except SizeError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in devices]
    if missing:
        raise BenchError(f"{source}: no device {', '.join(missing)} in {cell}")
    return {name: (devices[name].w, devices[name].l) for name in names}


def netlist_devices(path, cell):
    try:
        cells = read_netlist(path)
    except OSError as error:
        raise SizeError(f"{path}: cannot read ({error})") from None
    if cell not in cells:
        raise SizeError(f"{path}: no subcircuit {cell}")
    return cells[cell]


def mismatch_constants():
    with (ROOT / "design" / "sizing.toml").open("rb") as stream:
        kit = tomllib.load(stream)["kit"]
    return kit["avt_n_mv_um"], kit["avt_p_mv_um"]


def offset_terms(netlist, preamp, gm, pairs):
    avt_n, avt_p = mismatch_constants()
    pre = device_sizes(netlist, "preamp", ("xinp", "xsinkp", "xtrimp"))
    hys = device_sizes(netlist, "hysteresis", ("xloadp", "xdecp", "xdiodep", "xcrossp"))
    g_pair, gain = preamp["gm_pair"], preamp["gain"]
    g_dec = (gm["decp"] + gm["decn"]) / 2
    loads = math.hypot(pair_term(avt_n, *hys["xdiodep"], (gm["diodep"] + gm["dioden"]) / 2, g_dec),
                       pair_term(avt_n, *hys["xcrossp"], (gm["crossp"] + gm["crossn"]) / 2, g_dec))
    return {
        "input_pair": pair_term(avt_p, *pre["xinp"], g_pair, g_pair),
        "fold_sinks": pair_term(avt_n, *pre["xsinkp"], preamp["gm_sink"], g_pair),
        "diode_loads": pair_term(avt_p, *hys["xloadp"], preamp["gm_load"], g_pair),
        "trim_pair": pair_term(avt_p, *pre["xtrimp"], pairs["trim_pair"].gm, pairs["input_pair"].gm),
        "decision_pair": pair_term(avt_p, *hys["xdecp"], g_dec, g_dec) / gain,
        "decision_loads": loads / gain,
    }


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print("model bench: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and "
              f"SIGNOFF_TEMP ({error})", file=sys.stderr)
        return 2
    try:
        cells = Path(netlist).read_text()
        for cell in ("enable", "bias", "trim", "preamp", "hysteresis", "buffer"):
            if f".subckt {cell} " not in cells:
                raise BenchError(f"{netlist}: no subcircuit {cell}")
        start = prefix("model block", header, netlist)

        preamp = preamp_block(folder, start, vdd)
        trip_up, trip_down, gm = decision_block(folder, start, preamp)
        rise, fall, slew, measured = regeneration(folder, start, preamp, trip_up, trip_down)
        buffer_rise, buffer_fall = buffer_block(folder, start, vdd, slew)
        pairs = noise_pairs(folder, start, netlist)
        terms = offset_terms(netlist, preamp, gm, pairs)
        model = Comparator(preamp["gain"], preamp["saturation"], preamp["lag"], preamp["tau"], trip_up, trip_down,
                           rise, fall, buffer_rise, buffer_fall, terms)
        noise_terms, noise = input_noise(pairs, pairs["input_pair"].gm, temperature, SOURCE_RESISTANCE)
        trim = trim_block(folder, start, temperature)
        residual = residuals(ROOT / "doc" / "mc_samples.csv", corner, trim)

        hysteresis, delays = comparator_run(folder, start)
        bench_noise = noise_run(folder, start)
    except (BenchError, ModelError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # parameters from the blocks
    figure("preamp_gm_us", 1e6 * preamp["gm_pair"])
    figure("sink_gm_us", 1e6 * preamp["gm_sink"])
    figure("diode_load_gm_us", 1e6 * preamp["gm_load"])
    figure("preamp_gain", preamp["gain"])
    figure("diode_swing_mv", 1000 * preamp["saturation"])
    figure("diode_tau_ns", 1e9 * preamp["tau"])
    figure("diode_lag_ns", 1e9 * preamp["lag"])
    figure("diode_ac_tau_ns", 1e9 * preamp["ac_tau"])
    figure("decision_trip_up_mv", 1000 * trip_up)
    figure("decision_trip_down_mv", 1000 * trip_down)
    for name, (t_0, k, power) in (("rise", rise), ("fall", fall)):
        figure(f"regeneration_{name}_t0_ns", 1e9 * t_0)
        figure(f"regeneration_{name}_at_10mv_ns", 1e9 * k * 0.01**-power)
        figure(f"regeneration_{name}_power", power)
    figure("hout_slew_ns", 1e9 * slew)
    figure("buffer_rise_ns", 1e9 * buffer_rise)
    figure("buffer_fall_ns", 1e9 * buffer_fall)
    for name, value in terms.items():
        figure(f"offset_{name}_mv", value)
    figure("trim_gm_us", 1e6 * pairs["trim_pair"].gm)
    for name, value in noise_terms.items():
        figure(f"noise_{name}_uvrms", 1e6 * value)
    for name, end in zip(("cold", "hot"), TEMPERATURE_ENDS):
        figure(f"trim_step_{name}_mv", 1000 * trim[end]["step"])
    figure("trim_smallest_step_mv", 1000 * min(point["smallest"] for point in trim.values()))
    figure("trim_largest_step_mv", 1000 * max(point["largest"] for point in trim.values()))
    figure("trim_ladder_unit_mv", 1000 * trim[temperature]["unit"])
    figure("trim_step_from_gm_mv", 1000 * trim[temperature]["unit"] * pairs["trim_pair"].gm / pairs["input_pair"].gm)
    figure("offset_drift_ratio", residual["ratio"])
    figure("offset_drift_spread_mv", residual["spread"])
    figure("offset_sigma_at_trim_mv", residual["sigma"])

    # the model's figures
    for overdrive in (5, 10, 50):
        figure(f"model_delay_{overdrive}mv_ns", 1e9 * model.delay(overdrive / 1000))
    figure("model_hysteresis_mv", 1000 * model.hysteresis())
    sigma = model.offset_sigma()
    figure("model_offset_sigma_mv", sigma)
    figure("model_offset_yield_pct", 100 * yield_within(OFFSET_LIMIT_MV, sigma))
    figure("model_noise_uvrms", 1e6 * noise)
    step = trim[TRIM_TEMPERATURE]["step"]
    figure("model_trim_step_mv", 1000 * step)
    figure("model_trim_range_mv", 1000 * TRIM_CODES * step)
    figure("model_residual_cold_mv", residual["cold"])
    figure("model_residual_hot_mv", residual["hot"])
    figure("model_residual_sigma_mv", max(residual["cold"], residual["hot"]))

    # the transistors
    for overdrive, value in delays.items():
        figure(f"transistor_delay_{overdrive}mv_ns", value)
    figure("transistor_hysteresis_mv", hysteresis)
    error = 100 * abs(1e9 * model.delay(0.01) - delays[10]) / delays[10]
    figure("delay_error_pct", error)
    figure("transistor_noise_uvrms", 1e6 * bench_noise)
    figure("noise_error_pct", 100 * (noise - bench_noise) / bench_noise)

    with (folder / "model_curve.csv").open("w") as stream:
        stream.write("overdrive_mv,model_ns\n")
        for overdrive in np.geomspace(1, 100, 41):
            stream.write(f"{overdrive:.4g},{1e9 * model.delay(overdrive / 1000):.5g}\n")
    with (folder / "regeneration.csv").open("w") as stream:
        stream.write("edge,drive_mv,regeneration_ns,buffer_ns\n")
        for sense, rows in measured.items():
            for drive, delay, buffer in rows:
                stream.write(f"{'rise' if sense > 0 else 'fall'},{1000 * drive:.5g},{1e9 * delay:.5g},"
                             f"{1e9 * buffer:.5g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
