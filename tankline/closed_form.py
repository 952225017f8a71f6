"""Shorted transmission line as an inductor, after "Design of a 77-GHz LC-VCO With a
Slow-Wave Coplanar Stripline-Based Inductor", Section III.A (equations 6, 9, 15 and 16)."""

import math
from dataclasses import dataclass

import numpy as np

C0 = 299_792_458.0
DB_PER_NEPER = 20.0 / math.log(10.0)


class LineError(ValueError):
    pass


def check_positive(name, value, unit=""):
    """Return value as a float, or raise LineError naming the parameter."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LineError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise LineError(f"{name} must be finite and above zero, got {value!r}{unit}")
    return number


def check_frequencies(frequency):
    values = np.atleast_1d(np.asarray(frequency, dtype=float))
    if values.size == 0:
        raise LineError("frequency is empty")
    bad = values[~np.isfinite(values) | (values <= 0.0)]
    if bad.size:
        raise LineError(f"frequency must be finite and above zero, got {bad[0]!r} Hz")
    return np.asarray(frequency, dtype=float)


@dataclass(frozen=True)
class Loss:
    """alpha = alpha_dc + alpha_f sqrt(f/f0), with both terms in dB/mm."""

    alpha_dc_db_mm: float
    alpha_f_db_mm: float
    f0: float

    def __post_init__(self):
        for name in ("alpha_dc_db_mm", "alpha_f_db_mm"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0.0:
                raise LineError(f"{name} must be finite and not negative, got {value!r}")
        check_positive("f0", self.f0, " Hz")

    def db_per_mm(self, frequency):
        frequency = check_frequencies(frequency)
        return self.alpha_dc_db_mm + self.alpha_f_db_mm * np.sqrt(frequency / self.f0)

    def alpha(self, frequency):
        """Attenuation in Np/m."""
        return self.db_per_mm(frequency) / DB_PER_NEPER * 1e3

    def scaled(self, factor):
        factor = check_positive("loss scale", factor)
        return Loss(self.alpha_dc_db_mm * factor, self.alpha_f_db_mm * factor, self.f0)


# Typical line loss of Section III.A
PAPER_LOSS = Loss(0.2, 0.4, 60e9)


def beta(eps_eff, frequency):
    eps_eff = check_positive("eps_eff", eps_eff)
    frequency = check_frequencies(frequency)
    return 2.0 * math.pi * frequency * math.sqrt(eps_eff) / C0


def electrical_length(eps_eff, length, frequency):
    length = check_positive("length", length, " m")
    return beta(eps_eff, frequency) * length


def check_inductive(eps_eff, length, frequency):
    """Raise unless beta l stays below pi/2 at every frequency given."""
    theta = np.atleast_1d(electrical_length(eps_eff, length, frequency))
    frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
    worst = int(np.argmax(theta))
    # A length solved for exactly a quarter wave can round to just under pi/2
    if theta[worst] >= math.pi / 2 * (1.0 - 1e-12):
        raise LineError(
            f"length {length * 1e6:.4g} um is no longer inductive at {frequencies[worst] / 1e9:.4g} GHz: "
            f"beta*l = {theta[worst]:.4g} rad, at or past pi/2"
        )


def leq(zc, eps_eff, length, frequency):
    """Lossless equivalent inductance Zc tan(beta l)/omega (eq. 9), in H."""
    zc = check_positive("zc", zc, " ohm")
    check_inductive(eps_eff, length, frequency)
    omega = 2.0 * math.pi * np.asarray(frequency, dtype=float)
    return zc * np.tan(electrical_length(eps_eff, length, frequency)) / omega


def zin_shorted(zc, eps_eff, length, frequency, loss):
    """Input impedance Zc tanh(gamma l) of the shorted line (eq. 6)."""
    zc = check_positive("zc", zc, " ohm")
    gamma = loss.alpha(frequency) + 1j * beta(eps_eff, frequency)
    return zc * np.tanh(gamma * check_positive("length", length, " m"))


def qeq(eps_eff, length, frequency, loss):
    """Q of the shorted line seen as an inductor (eq. 15)."""
    check_inductive(eps_eff, length, frequency)
    tan_bl = np.tan(electrical_length(eps_eff, length, frequency))
    tanh_al = np.tanh(loss.alpha(frequency) * length)
    return tan_bl / tanh_al * (1.0 - tanh_al**2) / (1.0 + tan_bl**2)


def length_for_leq(zc, eps_eff, target, frequency):
    """Length of shorted line whose eq. 9 inductance is target at frequency."""
    zc = check_positive("zc", zc, " ohm")
    target = check_positive("target inductance", target, " H")
    frequency = check_positive("frequency", frequency, " Hz")
    omega = 2.0 * math.pi * frequency
    return math.atan(omega * target / zc) / beta(eps_eff, frequency)


def loss_scale_for_q(eps_eff, length, target, frequency, loss, low=1e-3, high=1e3):
    """Common factor on alpha_dc and alpha_f that gives the shorted line Q = target."""
    target = check_positive("target Q", target)
    frequency = check_positive("frequency", frequency, " Hz")

    def q_at(factor):
        return float(qeq(eps_eff, length, frequency, loss.scaled(factor)))

    # Q falls as the loss rises, so bisect on log(factor)
    if not q_at(high) < target < q_at(low):
        raise LineError(f"target Q {target} is out of reach with a loss scale from {low} to {high}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if q_at(middle) > target:
            low = middle
        else:
            high = middle
        if high / low < 1.0 + 1e-12:
            break
    return math.sqrt(low * high)


def elliptic_k(modulus):
    """Complete elliptic integral of the first kind K(k), by the arithmetic-geometric mean."""
    if not 0.0 < modulus < 1.0:
        raise LineError(f"elliptic modulus must lie strictly between 0 and 1, got {modulus!r}")
    a, b = 1.0, math.sqrt(1.0 - modulus * modulus)
    for _ in range(60):
        a, b = (a + b) / 2.0, math.sqrt(a * b)
        if abs(a - b) < 1e-15 * a:
            break
    return math.pi / (2.0 * a)


def cps_impedance(width, gap, eps_eff):
    """Zc of a coplanar stripline of two strips of width W a gap S apart, by conformal
    mapping: Zc = (120 pi / sqrt(eps_eff)) K(k) / K(k'), with k = S / (S + 2 W)."""
    width = check_positive("strip width", width, " m")
    gap = check_positive("gap", gap, " m")
    eps_eff = check_positive("eps_eff", eps_eff)
    modulus = gap / (gap + 2.0 * width)
    complement = math.sqrt(1.0 - modulus * modulus)
    return 120.0 * math.pi / math.sqrt(eps_eff) * elliptic_k(modulus) / elliptic_k(complement)
