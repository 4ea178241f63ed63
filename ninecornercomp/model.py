"""Python model of ninecornercomp: offset, hysteresis, delay against overdrive and input noise."""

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
    noise_uvrms: float = float("nan")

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
