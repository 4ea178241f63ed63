"""Hand sizing of ninecornercomp from square law, triode, High-Swing Bias 4 and Pelgrom."""

import math
import sys
import tomllib
from pathlib import Path

from ninecornercomp import netlist
from ninecornercomp.lengths import SizeError


# square law

def saturation_current(kp, wl, vov):
    return 0.5 * kp * wl * vov**2


def overdrive(current, kp, wl):
    return math.sqrt(2 * current / (kp * wl))


def aspect_ratio(current, kp, vov):
    return 2 * current / (kp * vov**2)


def transconductance(current, kp, wl):
    return math.sqrt(2 * kp * wl * current)


# moderate inversion: I / gm = n U_T + V_ov / 2, weak inversion below, square law above

def moderate_transconductance(current, kp, wl, n_ut):
    return current / (n_ut + overdrive(current, kp, wl) / 2)


# triode

def triode_current(kp, wl, vov, vds):
    return kp * wl * (vov - vds / 2) * vds


def triode_vds(current, kp, wl, vov):
    limit = saturation_current(kp, wl, vov)
    if current > limit:
        raise ValueError(f"current {current:.4g} is above the saturation current {limit:.4g}")
    return vov - math.sqrt(vov**2 - 2 * current / (kp * wl))


# High-Swing Bias 4 (EECS 240 Analog Integrated Circuits, Lecture 7: Current Sources)

def triode_drop(vov7, m):
    if not 0 < m <= 1:
        raise ValueError(f"m = {m:.4g} is outside 0 < m <= 1")
    return vov7 * (1 - math.sqrt(1 - m))


def reference_ratio(vds6, vov7):
    m = 1 - (1 - vds6 / vov7) ** 2
    if vds6 > vov7 or not 0 < m <= 1:
        raise ValueError(f"V_DS6 = {vds6:.4g} V at V_ov7 = {vov7:.4g} V needs m = {m:.4g}, outside 0 < m <= 1")
    return m


# Pelgrom

def threshold_sigma(avt, w, l):
    return avt / math.sqrt(w * l)


def current_sigma(sigma_wl, sigma_vt, vov):
    return math.sqrt(sigma_wl**2 + (2 * sigma_vt / vov) ** 2)


def yield_within(limit, sigma):
    k = limit / sigma
    return math.erf(k / math.sqrt(2))


# hysteresis referred to the input

def input_hysteresis(decision_current, alpha, decision_gm, gain):
    return 2 * decision_current * (alpha - 1) / ((alpha + 1) * decision_gm * gain)


# design report
# The report works in uA, uA/V2, V, uS, um and mV um, so sigma_VT comes out in mV. Each gm is from
# I / gm = n U_T + V_ov / 2, since the input and decision pairs run near weak inversion, where
# square law overstates their gm and so understates every offset term that it divides.

class ConfigError(Exception):
    pass


def lookup(config, key):
    value = config
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise ConfigError(f"missing key {key}")
        value = value[part]
    return value


def number(config, key):
    value = lookup(config, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{key} must be a number, not {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise ConfigError(f"{key} must be a positive number, not {value}")
    return float(value)


def device(config, key):
    return number(config, key + ".w"), number(config, key + ".l")


def text(config, key):
    value = lookup(config, key)
    if not isinstance(value, str) or not value:
        raise ConfigError(f"{key} must be a string, not {value!r}")
    return value


def drawn_device(config, key, folder):
    """The device that drawn.KEY names as cell/device, from the cells folder drawn.cells."""
    reference = text(config, "drawn." + key)
    cell, _, name = reference.partition("/")
    if not cell or not name:
        raise ConfigError(f"drawn.{key} must read cell/device, not {reference!r}")
    path = Path(folder) / text(config, "drawn.cells") / f"{cell}.spice"
    try:
        return netlist.device(path, cell, name)
    except OSError as error:
        raise ConfigError(f"drawn.{key}: cannot read {path}: {error.strerror}") from None
    except SizeError as error:
        raise ConfigError(f"drawn.{key}: {error}") from None


def report(config, folder="."):
    """Hand figures by name, and the drawn cells' value of each figure that a cell fixes."""
    current = number(config, "unit_current_ua")
    kp = {"n": number(config, "kit.kp_n_ua_v2"), "p": number(config, "kit.kp_p_ua_v2")}
    vth = {"n": number(config, "kit.vth_n_v"), "p": number(config, "kit.vth_p_v")}
    avt = {"n": number(config, "kit.avt_n_mv_um"), "p": number(config, "kit.avt_p_mv_um")}
    n_ut = number(config, "kit.n_ut_v")
    sink_vov = number(config, "targets.sink_overdrive_v")
    offset_limit = number(config, "targets.offset_limit_mv")
    figures = {}
    drawn = {}

    # unit devices
    unit_wl = {}
    for name in ("pmos_source", "pmos_cascode", "nmos_sink", "nmos_cascode"):
        w, l = device(config, "units." + name)
        unit_wl[name] = w / l
        figures[f"unit_{name}_wl"] = w / l
        figures[f"unit_{name}_vov_v"] = overdrive(current, kp[name[0]], w / l)
    figures["unit_nmos_sink_wl_for_target"] = aspect_ratio(current, kp["n"], sink_vov)

    # gate-reference diode M7 and triode device M6, each polarity
    for polarity, source in (("n", "nmos_sink"), ("p", "pmos_source")):
        vov7 = number(config, f"targets.{polarity}.reference_overdrive_v")
        margin = number(config, f"targets.{polarity}.margin_v")
        vdsat = overdrive(current, kp[polarity], unit_wl[source])
        m = reference_ratio(vdsat + margin, vov7)
        wl7 = aspect_ratio(current, kp[polarity], vov7)
        wl6 = wl7 / m
        figures[f"{polarity}_m7_wl"] = wl7
        figures[f"{polarity}_m7_vgs_v"] = vth[polarity] + vov7
        figures[f"{polarity}_m"] = m
        figures[f"{polarity}_m6_wl"] = wl6
        figures[f"{polarity}_vds6_v"] = triode_vds(current, kp[polarity], wl6, vov7)
        figures[f"{polarity}_vds6_margin_v"] = figures[f"{polarity}_vds6_v"] - vdsat
        m7 = drawn_device(config, f"{polarity}_m7", folder)
        m6 = drawn_device(config, f"{polarity}_m6", folder)
        drawn[f"{polarity}_m7_wl"] = m7.ratio
        drawn[f"{polarity}_m6_wl"] = m6.ratio
        drawn[f"{polarity}_m"] = m7.ratio / m6.ratio

    # small-signal figures at balance
    tail = number(config, "preamp.tail_ua")
    sink = number(config, "preamp.sink_ua")
    decision_tail = number(config, "hysteresis.decision_tail_ua")
    pair_w, pair_l = device(config, "preamp.pair")
    sink_w, sink_l = device(config, "preamp.sink")
    load_w, load_l = device(config, "hysteresis.load")
    decision_w, decision_l = device(config, "hysteresis.decision_pair")
    diode_w, diode_l = device(config, "hysteresis.diode")
    cross_w, cross_l = device(config, "hysteresis.cross")
    alpha = (cross_w / cross_l) / (diode_w / diode_l)
    if sink <= tail / 2:
        raise ConfigError("preamp.sink_ua must exceed half of preamp.tail_ua, or the fold carries no current")
    if alpha <= 1:
        raise ConfigError("hysteresis.cross must have a larger W/L than hysteresis.diode, "
                          "or the decision stage has no hysteresis")
    gm = lambda current, polarity, w, l: moderate_transconductance(current, kp[polarity], w / l, n_ut)
    pair_gm = gm(tail / 2, "p", pair_w, pair_l)
    sink_gm = gm(sink, "n", sink_w, sink_l)
    load_gm = gm(sink - tail / 2, "p", load_w, load_l)
    decision_gm = gm(decision_tail / 2, "p", decision_w, decision_l)
    # at balance each side's current splits 1 : alpha between its diode and its cross device
    diode_current = decision_tail / 2 / (1 + alpha)
    diode_gm = gm(diode_current, "n", diode_w, diode_l)
    cross_gm = gm(alpha * diode_current, "n", cross_w, cross_l)
    gain = pair_gm / load_gm
    figures.update(alpha=alpha, pair_gm_us=pair_gm, sink_gm_us=sink_gm, load_gm_us=load_gm,
                   decision_gm_us=decision_gm, diode_gm_us=diode_gm, cross_gm_us=cross_gm, preamp_gain=gain)

    # input-referred offset, both devices of each pair
    offsets = {
        "offset_pair_mv": math.sqrt(2) * threshold_sigma(avt["p"], pair_w, pair_l),
        "offset_sink_mv": math.sqrt(2) * threshold_sigma(avt["n"], sink_w, sink_l) * sink_gm / pair_gm,
        "offset_load_mv": math.sqrt(2) * threshold_sigma(avt["p"], load_w, load_l) * load_gm / pair_gm,
        "offset_decision_mv": math.sqrt(2) * threshold_sigma(avt["p"], decision_w, decision_l) / gain,
        # the loads' current errors, divided by the decision pair's gm and the preamp gain
        "offset_decision_load_mv": math.sqrt(2) * math.hypot(
            threshold_sigma(avt["n"], diode_w, diode_l) * diode_gm,
            threshold_sigma(avt["n"], cross_w, cross_l) * cross_gm) / decision_gm / gain,
    }
    offset = math.sqrt(sum(value**2 for value in offsets.values()))
    figures.update(offsets)
    figures["offset_sigma_mv"] = offset
    figures["offset_yield_pct"] = 100 * yield_within(offset_limit, offset)

    figures["hysteresis_mv"] = 1000 * input_hysteresis(decision_tail, alpha, decision_gm, gain)
    return figures, drawn


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ninecornercomp.sizing CONFIG.toml", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        with open(path, "rb") as file:
            config = tomllib.load(file)
        figures, drawn = report(config, Path(path).parent)
    except OSError as error:
        print(f"sizing: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 2
    except tomllib.TOMLDecodeError as error:
        print(f"sizing: {path}: not valid TOML ({error})", file=sys.stderr)
        return 2
    except (ConfigError, ValueError) as error:
        print(f"sizing: {path}: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" + (f"  drawn {drawn[name]:.4g}" if name in drawn else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
