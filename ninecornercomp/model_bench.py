"""model bench: fits the model to block simulations at one corner, then runs the whole comparator."""

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ninecornercomp import measure
from ninecornercomp.lengths import SizeError
from ninecornercomp.model import Comparator, ModelError, integrated_noise, pair_term, power_fit, step_fit, tanh_fit
from ninecornercomp.model import yield_within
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

PREAMP = """\
* preamp with the hysteresis stage as load, its output currents through vip and vin,
* and vsink in its sink gate line for the sinks' gm
vcm cm 0 {vcm}
xdrive cm vid inp inn 0 drive
* vid carries the sweeps and the AC source, vstep the step from 0 at t = 0, as in the benches
vid vid vpattern dc 0 ac 1
vstep vpattern 0 dc 0 pwl(0 0 1n -0.15 200n -0.15 201n 0.02 400n 0.02)
vsink vbn vbn_preamp dc 0
xpreamp vdd 0 inp inn foldp foldn vbp vbpc vbn_preamp vbnc preamp
vip ioutp foldp dc 0
vin ioutn foldn dc 0
xhysteresis vdd 0 ioutp ioutn vbp vbn hout hysteresis
xbuffer vdd 0 hout out buffer
xload vdd 0 out load

.control
set wr_singlescale
set wr_vecnames
op
let common = (v(ioutp) + v(ioutn)) / 2
echo "balance_common = $&common"

noise v(ioutp, ioutn) vid dec 20 1k 10meg
setplot noise1
let density = inoise_spectrum
wrdata preamp_noise.txt density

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

.endc
.end
"""

DECISION = """\
* decision stage driven from its own inputs: the diode nodes held at the balanced common
* mode less and plus half of vd, which rises with the comparator's input
vsweep vd 0 dc 0
bp ioutp 0 v = {common} - 0.5 * v(vd)
bn ioutn 0 v = {common} + 0.5 * v(vd)
xhysteresis vdd 0 ioutp ioutn vbp vbn hout hysteresis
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
xhysteresis vdd 0 ioutp ioutn vbp vbn hout hysteresis
xbuffer vdd 0 hout out buffer
xload vdd 0 out load
.options method=gear

.control
set wr_singlescale
set wr_vecnames
{steps}.endc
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

    spectrum = table(folder, "preamp_noise.txt")
    noise = integrated_noise(measure.increasing(spectrum, "frequency"), spectrum["density"])
    return {"common": common, "gain": gain, "saturation": saturation, "tau": tau_step, "lag": lag,
            "ac_tau": tau, "low_gain": low,
            "gm_pair": transconductance, "gm_sink": sink_gm, "gm_load": load, "noise": noise}


def decision_trip(folder, name, direction):
    sweep = table(folder, name)
    vd, out, vdd = sweep["vd"], sweep["out"], sweep["vdd"]
    position, sense = measure.crossings(out, vdd / 2)
    wanted = position[sense == direction]
    if len(wanted) == 0:
        raise BenchError(f"{name}: out never crosses vdd/2 {'upward' if direction > 0 else 'downward'}")
    # latest crossing, as in the trip sweeps: a branch can be left early, never late
    return measure.at(wanted[-1], vd)


def schematic_hysteresis(folder, text):
    """The deck with the hysteresis cell from its schematic, under a name of its own, since an
    extracted cell numbers its devices afresh and device probes need the schematic's names. The
    probes read operating-point gm, which the layout's wiring does not change."""
    source = (ROOT / "cells" / "hysteresis.spice").read_text()
    if source.count(".subckt hysteresis ") != 1 or source.count(".ends hysteresis") != 1:
        raise BenchError("cells/hysteresis.spice: expected one subcircuit hysteresis")
    renamed = source.replace(".subckt hysteresis ", ".subckt hysteresis_schematic ")
    (folder / "hysteresis_schematic.spice").write_text(renamed.replace(".ends hysteresis", ".ends hysteresis_schematic"))
    instance = "xhysteresis vdd 0 ioutp ioutn vbp vbn hout hysteresis\n"
    if text.count(instance) != 1:
        raise BenchError("the decision deck has no single hysteresis instance")
    include = f".include {folder / 'hysteresis_schematic.spice'}\n"
    return text.replace(instance, include + instance.replace(" hysteresis\n", " hysteresis_schematic\n"))


def decision_block(folder, start, preamp):
    # a first pass finds the trip points, a second probes gm just below the upper one
    text = (start + SUPPLY_AND_BIAS + DECISION).replace("{common}", f"{preamp['common']:.6g}")
    run(folder, "decision_dc", text + DECISION_SWEEPS)
    trip_up = decision_trip(folder, "decision_up.txt", +1)
    trip_down = decision_trip(folder, "decision_down.txt", -1)
    probe = math.floor((trip_up - 0.002) / 0.0005) * 0.0005
    output = run(folder, "decision_probe", schematic_hysteresis(folder, text)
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

def comparator_run(folder, start):
    deck = (ROOT / "benches" / "comparator.sp").read_text().splitlines()
    # the prefix includes the fixture; the deck's other includes are resolved from benches/
    body = [f".include {(ROOT / 'benches' / line.split()[1]).resolve()}" if line.lower().startswith(".include")
            else line for line in deck[1:] if line.split()[:2] != [".include", "fixture.spice"]]
    text = start.replace(start.splitlines()[0], deck[0], 1)
    run(folder, "comparator", text + "\n".join(body) + "\n")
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


def offset_terms(netlist, preamp, gm):
    avt_n, avt_p = mismatch_constants()
    pre = device_sizes(netlist, "preamp", ("xinp", "xsinkp"))
    hys = device_sizes(netlist, "hysteresis", ("xloadp", "xdecp", "xdiodep", "xcrossp"))
    g_pair, gain = preamp["gm_pair"], preamp["gain"]
    g_dec = (gm["decp"] + gm["decn"]) / 2
    loads = math.hypot(pair_term(avt_n, *hys["xdiodep"], (gm["diodep"] + gm["dioden"]) / 2, g_dec),
                       pair_term(avt_n, *hys["xcrossp"], (gm["crossp"] + gm["crossn"]) / 2, g_dec))
    return {
        "input_pair": pair_term(avt_p, *pre["xinp"], g_pair, g_pair),
        "fold_sinks": pair_term(avt_n, *pre["xsinkp"], preamp["gm_sink"], g_pair),
        "diode_loads": pair_term(avt_p, *hys["xloadp"], preamp["gm_load"], g_pair),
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
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})",
              file=sys.stderr)
        return 2
    try:
        cells = Path(netlist).read_text()
        for cell in ("bias", "preamp", "hysteresis", "buffer"):
            if f".subckt {cell} " not in cells:
                raise BenchError(f"{netlist}: no subcircuit {cell}")
        start = prefix("model block", header, netlist)

        preamp = preamp_block(folder, start, vdd)
        trip_up, trip_down, gm = decision_block(folder, start, preamp)
        rise, fall, slew, measured = regeneration(folder, start, preamp, trip_up, trip_down)
        buffer_rise, buffer_fall = buffer_block(folder, start, vdd, slew)
        terms = offset_terms(netlist, preamp, gm)
        model = Comparator(preamp["gain"], preamp["saturation"], preamp["lag"], preamp["tau"], trip_up, trip_down,
                           rise, fall, buffer_rise, buffer_fall, terms, preamp["noise"])

        hysteresis, delays = comparator_run(folder, start)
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

    # the model's figures
    for overdrive in (5, 10, 50):
        figure(f"model_delay_{overdrive}mv_ns", 1e9 * model.delay(overdrive / 1000))
    figure("model_hysteresis_mv", 1000 * model.hysteresis())
    sigma = model.offset_sigma()
    figure("model_offset_sigma_mv", sigma)
    figure("model_offset_yield_pct", 100 * yield_within(OFFSET_LIMIT_MV, sigma))
    figure("model_noise_uvrms", 1e6 * model.noise_uvrms)

    # the transistors
    for overdrive, value in delays.items():
        figure(f"transistor_delay_{overdrive}mv_ns", value)
    figure("transistor_hysteresis_mv", hysteresis)
    error = 100 * abs(1e9 * model.delay(0.01) - delays[10]) / delays[10]
    figure("delay_error_pct", error)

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
