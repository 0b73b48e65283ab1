"""Settling and error model of the poprail buffer."""
import cmath
import math
from dataclasses import dataclass

import numpy as np

from .measure import gbw_asymptote, loop_figures, settling_time

BOLTZMANN = 1.380649e-23
PM_ONE_POLE = 89.0


@dataclass
class Loop:
    """Two-pole unity-gain loop L(s) = A0 / ((1 + s/p1) (1 + s/p2)), with GBW = A0 p1."""
    gain_db: float
    gbw_hz: float
    p2_hz: float

    @classmethod
    def from_probe(cls, freq, loop):
        """GBW from the -20 dB/decade asymptote, and p2 from the phase margin at the
        unity-gain frequency: PM = 90 deg - atan(f_u/p2)."""
        gain_db, ugf_hz, pm_deg = loop_figures(freq, loop)
        gbw_hz = gbw_asymptote(freq, loop, ugf_hz)
        if pm_deg <= 0:
            raise ValueError(f"a phase margin of {pm_deg:.4g} deg gives no second pole")
        # Where the Rz zero outweighs the second pole at the crossing, the loop is taken as
        # one pole, with p2 far above the crossing.
        return cls(gain_db, gbw_hz, ugf_hz * math.tan(math.radians(min(pm_deg, PM_ONE_POLE))))

    @property
    def a0(self):
        return 10 ** (self.gain_db / 20)

    @property
    def gbw(self):
        return 2 * math.pi * self.gbw_hz

    @property
    def p2(self):
        return 2 * math.pi * self.p2_hz

    @property
    def p1(self):
        return self.gbw / self.a0

    def poles(self):
        """Closed-loop poles: s^2 + (p1 + p2) s + (1 + A0) p1 p2 = 0."""
        b, c = self.p1 + self.p2, (1 + self.a0) * self.p1 * self.p2
        root = cmath.sqrt(b * b - 4 * c)
        return (-b + root) / 2, (-b - root) / 2

    def closed_loop(self, freq):
        """Closed-loop gain of the follower at the frequencies `freq` (Hz)."""
        s = 2j * math.pi * np.asarray(freq, float)
        return self.a0 * self.p1 * self.p2 / (s * s + (self.p1 + self.p2) * s
                                              + (1 + self.a0) * self.p1 * self.p2)


def linear_error(loop, e0, slope0, t):
    """Error of the closed loop from e(0) = e0 and e'(0) = slope0, at the times t."""
    r1, r2 = loop.poles()
    t = np.asarray(t, float)
    if abs(r1 - r2) < 1e-9 * abs(r1):
        r = r1.real
        return (e0 + (slope0 - r * e0) * t) * np.exp(r * t)
    c1 = (slope0 - r2 * e0) / (r1 - r2)
    c2 = e0 - c1
    return np.real(c1 * np.exp(r1 * t) + c2 * np.exp(r2 * t))


def step_error(loop, slew, step, t):
    """Error of one edge: slewing at `slew` (V/s) until the error is slew/GBW, then the linear
    two-pole settling from there. Returns (time of the slewing phase, error at the times t)."""
    if not (slew > 0 and step > 0):
        raise ValueError(f"slew rate and step must be positive, got {slew} and {step}")
    handover = slew / loop.gbw
    if step <= handover:
        return 0.0, linear_error(loop, step, 0.0, t)
    t_slew = (step - handover) / slew
    t = np.asarray(t, float)
    error = np.where(t < t_slew, step - slew * t,
                     linear_error(loop, handover, -slew, np.maximum(t - t_slew, 0)))
    return t_slew, error


def settle_ns(loop, slew, step=0.5, band=None):
    """Settling time of one edge to 0.05 % of the step, in ns."""
    band = 5e-4 * step if band is None else band
    slowest = min(-r.real for r in loop.poles())
    t_slew = max(0.0, (step - slew / loop.gbw) / slew)
    t = np.linspace(0, t_slew + 40 / slowest, 20001)
    _, error = step_error(loop, slew, step, t)
    return settling_time(t, error, 0.0, band, final=0.0) * 1e9


def output_noise_v(loop, freq, input_density):
    """RMS output noise: the input-referred density (V/sqrt(Hz)) through the closed loop,
    integrated over the band of `freq`."""
    freq, density = np.asarray(freq, float), np.asarray(input_density, float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be 1-D arrays of one length")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("frequency must increase and the density be finite and positive")
    power = density ** 2 * np.abs(loop.closed_loop(freq)) ** 2
    return math.sqrt(np.trapezoid(power, freq))


def offset_sigma_v(groups):
    """Offset spread from the DC sensitivities: every device's threshold is an independent
    draw of sigma A_VT/sqrt(W L), which moves OUT by gm times the group's transresistance.
    groups: iterable of (count, gm of one device, transresistance in ohm, A_VT in V um,
    W um, L um)."""
    total = 0.0
    for count, gm, z, avt, w, l in groups:
        total += count * (gm * z * avt / math.sqrt(w * l)) ** 2
    return math.sqrt(total)


def within_share(mean, sigma, band):
    """Share of a normal error distribution that lies within +/- band."""
    if not sigma > 0:
        raise ValueError(f"the spread must be positive, got {sigma}")
    cdf = lambda x: 0.5 * (1 + math.erf(x / (sigma * math.sqrt(2))))
    return cdf(band - mean) - cdf(-band - mean)


def resistor_noise_ratio(onoise, inoise, temp_c):
    """Noise of a resistor driven by a current source, against 4kTR: the output density is
    sqrt(4kTR), the input-referred one sqrt(4kT/R), so their product is 4kT."""
    return onoise * inoise / (4 * BOLTZMANN * (temp_c + 273.15))
