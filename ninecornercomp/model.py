"""Python model of ninecornercomp: offset, hysteresis, delay against overdrive, input noise and trim."""

import math
from dataclasses import dataclass, field

import numpy as np


class ModelError(Exception):
    pass


# preamp and diode loads

def tanh_fit(x, y):
    """Slope A at the origin and saturation V_s of y = V_s tanh(A x / V_s), least squares over
    V_s with A from the points nearest the origin."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 5 or len(x) != len(y) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("the transfer curve needs at least five finite points")
    near = np.argsort(np.abs(x))[:5]
    slope = np.polyfit(x[near], y[near], 1)[0]
    if slope <= 0:
        raise ModelError(f"the transfer curve falls at the origin (slope {slope:.4g})")
    span = np.max(np.abs(y))
    best = None
    for saturation in np.linspace(1.0, 3.0, 201) * span:
        error = np.sum((saturation * np.tanh(slope * x / saturation) - y) ** 2)
        if best is None or error < best[0]:
            best = (error, saturation)
    return slope, best[1]


def single_pole_crossing(start, final, threshold, tau):
    """Time at which v(t) = final + (start - final) exp(-t / tau) reaches threshold."""
    if tau <= 0:
        raise ModelError(f"time constant {tau:.4g} is not positive")
    if not min(start, final) < threshold < max(start, final):
        raise ModelError(f"threshold {threshold:.4g} is not between {start:.4g} and {final:.4g}")
    return tau * math.log((final - start) / (final - threshold))


# decision stage

def power_fit(drive, delay):
    """delay = t_0 + k (drive / 1 V)^-p, least squares: the regeneration time of the decision
    stage and push-pull against how far their input goes past the trip point. Small drives
    approach the 1 / sqrt(drive) of a node charged by a current that grows with time."""
    drive, delay = np.asarray(drive, float), np.asarray(delay, float)
    if len(drive) < 3 or len(drive) != len(delay) or np.any(drive <= 0) or not np.all(np.isfinite(delay)):
        raise ModelError("the regeneration fit needs three or more positive drives with finite delays")
    best = None
    for power in np.linspace(0.1, 2.0, 191):
        basis = np.vstack([np.ones_like(drive), drive**-power]).T
        coefficients = np.linalg.lstsq(basis, delay, rcond=None)[0]
        error = float(np.sum((basis @ coefficients - delay) ** 2))
        if best is None or error < best[0]:
            best = (error, coefficients[0], coefficients[1], power)
    return best[1], best[2], best[3]


def step_fit(time, response):
    """Lag and time constant of a normalised step response n(t), rising from 0 to 1, as
    n = 1 - exp(-(t - lag) / tau), fitted between n = 0.2 and 0.9."""
    time, response = np.asarray(time, float), np.asarray(response, float)
    inside = (response > 0.2) & (response < 0.9)
    if np.count_nonzero(inside) < 3:
        raise ModelError("the step response has fewer than three points between 20 and 90 %")
    slope, intercept = np.polyfit(time[inside], np.log(1 - response[inside]), 1)
    if slope >= 0:
        raise ModelError("the step response does not settle")
    tau = -1 / slope
    return intercept * tau, tau


# offset

def root_sum(terms):
    values = list(terms)
    if not values:
        raise ModelError("no offset terms")
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise ModelError("an offset term is negative or not finite")
    return math.sqrt(sum(value**2 for value in values))


def pelgrom(avt, width, length):
    """Threshold sigma of one device, A_VT / sqrt(W L)."""
    if width <= 0 or length <= 0:
        raise ModelError(f"device of W {width} and L {length} um")
    return avt / math.sqrt(width * length)


def pair_term(avt, width, length, gm, gain_in_front):
    """Input-referred offset of a device pair: sqrt(2) sigma_VT times the pair's gm, over the
    transconductance in front of it referred to the input."""
    return math.sqrt(2) * pelgrom(avt, width, length) * gm / gain_in_front


def yield_within(limit, sigma):
    if sigma <= 0:
        raise ModelError(f"offset sigma {sigma:.4g} is not positive")
    return math.erf(limit / sigma / math.sqrt(2))


# noise

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
NOISE_BAND = (1e3, 1e7)

# K_F of the gate-referred flicker density K_F / (W L f), in V^2 um^2, one value for both device
# types. Fitted once to the noise bench at tt (3.3 V, 27 C, 0.4 V, schematic): its density at
# 1 kHz less the thermal part of the equation below. Held at every other corner.
FLICKER = 4.0e-10


def kelvin(celsius):
    return celsius + 273.15


@dataclass(frozen=True)
class NoisePair:
    """One matched pair at its balanced operating point: each device's gate and source
    transconductance (g_ms = g_m + g_mb) in S, drain current in A, and W and L in um."""
    gm: float
    gms: float
    current: float
    width: float
    length: float

    def __post_init__(self):
        values = (self.gm, self.gms, self.current, self.width, self.length)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"a noise pair needs positive finite gm, gms, current and size, not {values}")


def thermal_gamma(current, gms, temperature):
    """Excess noise factor of a saturated long-channel device from the charge-sheet model,
    gamma = (1/2 + 2 q / 3) / (1 + q), with q = I_D / (g_ms U_T) - 1 the inversion charge at the
    source: 1/2 in weak inversion, 2/3 in strong inversion. The drain current noise is
    4 k T gamma g_ms."""
    thermal_voltage = BOLTZMANN * kelvin(temperature) / ELECTRON
    charge = current / (gms * thermal_voltage) - 1
    if not math.isfinite(charge) or charge < 0:
        raise ModelError(f"g_ms {gms:.4g} S at {current:.4g} A is beyond the weak-inversion limit")
    return (0.5 + 2 * charge / 3) / (1 + charge)


def pair_noise(pair, gm_input, temperature, flicker=FLICKER):
    """Input-referred density of a pair, white (V^2/Hz) and flicker at 1 Hz (V^2): both devices'
    drain noise through the pair's gm over the input pair's."""
    if not (math.isfinite(gm_input) and gm_input > 0):
        raise ModelError(f"input pair gm {gm_input:.4g} S is not positive")
    drain = 4 * BOLTZMANN * kelvin(temperature) * thermal_gamma(pair.current, pair.gms, temperature) * pair.gms
    white = 2 * drain / gm_input**2
    one_over_f = 2 * flicker / (pair.width * pair.length) * (pair.gm / gm_input) ** 2
    return white, one_over_f


def resistor_noise(resistance, temperature):
    return 4 * BOLTZMANN * kelvin(temperature) * resistance


def band_rms(white, one_over_f, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """RMS of white + one_over_f / f over low to high."""
    if not 0 < low < high:
        raise ModelError(f"noise band {low:.4g} to {high:.4g} Hz")
    return math.sqrt(white * (high - low) + one_over_f * math.log(high / low))


def input_noise(pairs, gm_input, temperature, resistance=0.0, flicker=FLICKER, band=NOISE_BAND):
    """Input-referred RMS over the band of each pair, of the source resistance (as "source") and
    of all of them together."""
    densities = {name: pair_noise(pair, gm_input, temperature, flicker) for name, pair in pairs.items()}
    if resistance:
        densities["source"] = (resistor_noise(resistance, temperature), 0.0)
    white = sum(density[0] for density in densities.values())
    one_over_f = sum(density[1] for density in densities.values())
    terms = {name: band_rms(*density, *band) for name, density in densities.items()}
    return terms, band_rms(white, one_over_f, *band)


def integrated_noise(frequency, density, low=1e3, high=1e7):
    """RMS of a noise density (V/sqrt(Hz)) over low to high, trapezoids on the power."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise frequencies do not rise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError("the noise spectrum does not span the band")
    band = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    power = np.interp(band, frequency, density**2)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(band)) / 2))


# trim

TRIM_CODES = 63
TRIM_TEMPERATURE = 27.0
TEMPERATURE_ENDS = (-40.0, 125.0)


def trim_shifts(code_currents, input_voltage, input_current):
    """Trip-point shift of each code: the input at which code zero's differential output current
    equals the code's at zero input, with its sign turned, since a code that adds v at the input
    moves the trip points by -v."""
    input_voltage, input_current = np.asarray(input_voltage, float), np.asarray(input_current, float)
    code_currents = np.asarray(code_currents, float)
    rising = np.all(np.diff(input_current) > 0)
    if len(input_voltage) < 3 or not (rising or np.all(np.diff(input_current) < 0)):
        raise ModelError("code zero's output current is not monotonic in the input")
    order = np.argsort(input_current)
    low, high = input_current[order[0]], input_current[order[-1]]
    if np.any(code_currents < low) or np.any(code_currents > high):
        raise ModelError("a code's output current lies beyond code zero's input sweep")
    return -np.interp(code_currents, input_current[order], input_voltage[order])


def offset_drift(cold, hot):
    """Each sample's offset at the hot end against the cold end: the ratio of a fit through the
    origin, the spread of the samples about it, their correlation and each end's sigma."""
    cold, hot = np.asarray(cold, float), np.asarray(hot, float)
    if len(cold) < 10 or len(cold) != len(hot) or not (np.all(np.isfinite(cold)) and np.all(np.isfinite(hot))):
        raise ModelError("the offset drift needs ten or more samples with finite offsets at both ends")
    ratio = float(np.sum(cold * hot) / np.sum(cold**2))
    spread = float(np.sqrt(np.sum((hot - ratio * cold) ** 2) / (len(cold) - 1)))
    correlation = float(np.corrcoef(cold, hot)[0, 1])
    return ratio, spread, correlation, float(np.std(cold, ddof=1)), float(np.std(hot, ddof=1))


def proportional_drift(ratio, ends=TEMPERATURE_ENDS, reference=TRIM_TEMPERATURE):
    """Offset at each end over the offset at the reference temperature, for an offset linear in
    temperature whose hot-to-cold ratio is ratio."""
    cold, hot = ends
    slope = (ratio - 1) / ((hot - reference) + ratio * (reference - cold))
    return 1 + slope * (cold - reference), 1 + slope * (hot - reference)


def residual_sigma(sigma, offset_ratio, step_ratio, spread, step):
    """Offset sigma at one temperature after a trim at the reference: the code cancels the
    proportional part there but its step drifts by step_ratio while the offset drifts by
    offset_ratio; add the spread beyond the proportional part, and the code's rounding, uniform
    over one step at the reference and scaled with it."""
    values = (sigma, offset_ratio, step_ratio, spread, step)
    if not all(math.isfinite(value) and value >= 0 for value in values) or step <= 0:
        raise ModelError(f"residual offset from {values}")
    return math.sqrt((sigma * (offset_ratio - step_ratio)) ** 2 + spread**2 + (step_ratio * step) ** 2 / 12)


def trimmed_residuals(cold_offsets, hot_offsets, steps, ends=TEMPERATURE_ENDS, reference=TRIM_TEMPERATURE):
    """Residual offset sigma at both temperature ends after one trim at the reference, from each
    sample's offset at both ends and the trim step at the cold end, the reference and the hot end,
    all in one unit. The offset beyond its proportional part is taken as linear in temperature, so
    it grows from the reference to each end with the distance."""
    step_cold, step, step_hot = steps
    if not all(math.isfinite(value) and value > 0 for value in steps):
        raise ModelError(f"trim steps {steps} are not all positive")
    ratio, spread, _, sigma_cold, sigma_hot = offset_drift(cold_offsets, hot_offsets)
    cold, hot = ends
    ratio_cold, ratio_hot = proportional_drift(ratio, ends, reference)
    per_degree = spread / ((hot - reference) + ratio * (reference - cold))
    spread_cold, spread_hot = per_degree * (reference - cold), per_degree * (hot - reference)
    variance = ((sigma_cold**2 - spread_cold**2) / ratio_cold**2 + (sigma_hot**2 - spread_hot**2) / ratio_hot**2) / 2
    if variance <= 0:
        raise ModelError("the offset spread about its drift exceeds the offset itself")
    sigma = math.sqrt(variance)
    return {"cold": residual_sigma(sigma, ratio_cold, step_cold / step, spread_cold, step),
            "hot": residual_sigma(sigma, ratio_hot, step_hot / step, spread_hot, step),
            "ratio": ratio, "spread": spread, "sigma": sigma}


# the whole comparator

@dataclass
class Comparator:
    """Fitted at one corner. Voltages in V, times in s.

    gain, saturation: diode-node voltage v(x) = saturation tanh(gain x / saturation) for a
    differential input x; lag, tau: the diode nodes' step response, a lag and one pole;
    trip_up, trip_down: the decision stage's trip points at its own input; rise, fall:
    (t_0, k, p) of the decision stage and push-pull for each edge; buffer_rise, buffer_fall:
    hout to out."""
    gain: float
    saturation: float
    lag: float
    tau: float
    trip_up: float
    trip_down: float
    rise: tuple
    fall: tuple
    buffer_rise: float
    buffer_fall: float
    offset_terms: dict = field(default_factory=dict)

    def diode_nodes(self, x):
        return self.saturation * math.tanh(self.gain * x / self.saturation)

    def input_trip(self, level):
        ratio = level / self.saturation
        if not -1 < ratio < 1:
            raise ModelError(f"decision trip point {level:.4g} V is beyond the preamp's swing")
        return self.saturation / self.gain * math.atanh(ratio)

    def trip_points(self):
        return self.input_trip(self.trip_up), self.input_trip(self.trip_down)

    def hysteresis(self):
        upper, lower = self.trip_points()
        return upper - lower

    def edge(self, overdrive, sense):
        """Delay of one edge and its parts. The step starts 100 mV beyond the opposite trip point
        and ends overdrive past this one, as in the comparator bench."""
        upper, lower = self.trip_points()
        if sense > 0:
            start, final, threshold = lower - 0.1, upper + overdrive, self.trip_up
            (t_0, k, power), buffer = self.rise, self.buffer_rise
        else:
            start, final, threshold = upper + 0.1, lower - overdrive, self.trip_down
            (t_0, k, power), buffer = self.fall, self.buffer_fall
        v_start, v_final = self.diode_nodes(start), self.diode_nodes(final)
        grow = self.lag + single_pole_crossing(v_start, v_final, threshold, self.tau)
        drive = abs(v_final - threshold)
        regenerate = t_0 + k * drive**-power
        return {"grow": grow, "regenerate": regenerate, "buffer": buffer, "drive": drive,
                "delay": grow + regenerate + buffer}

    def delay(self, overdrive):
        return max(self.edge(overdrive, +1)["delay"], self.edge(overdrive, -1)["delay"])

    def offset_sigma(self):
        return root_sum(self.offset_terms.values())
