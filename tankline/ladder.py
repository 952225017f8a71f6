"""Lumped RLGC ladder of a line and its own ABCD cascade."""

import math
from dataclasses import dataclass

import numpy as np

from .closed_form import C0, LineError, Loss, check_frequencies, check_inductive, check_positive

BALANCED = "balanced"
SINGLE = "single"
SHORT = "short"
OPEN = "open"
THROUGH = "through"


@dataclass(frozen=True)
class Ladder:
    """N symmetric T sections of a line, each with its series R, L and shunt C, G.

    For a balanced line the series values are the loop totals of a section, and each
    strip carries half of them. For a single-ended line they sit in the signal
    conductor and the return is ideal.
    """

    form: str
    end: str
    sections: int
    resistance: float
    inductance: float
    capacitance: float
    conductance: float

    def __post_init__(self):
        if self.form not in (BALANCED, SINGLE):
            raise LineError(f"form must be {BALANCED!r} or {SINGLE!r}, got {self.form!r}")
        if self.end not in (SHORT, OPEN, THROUGH):
            raise LineError(f"end must be {SHORT!r}, {OPEN!r} or {THROUGH!r}, got {self.end!r}")
        if self.form == BALANCED and self.end == OPEN:
            raise LineError("a balanced ladder is written shorted at its centre tap or as a through section")
        if isinstance(self.sections, bool) or not isinstance(self.sections, int) or self.sections < 1:
            raise LineError(f"sections must be a whole number of at least 1, got {self.sections!r}")
        for name in ("inductance", "capacitance"):
            check_positive(name, getattr(self, name))
        for name in ("resistance", "conductance"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0.0:
                raise LineError(f"{name} must be finite and not negative, got {value!r}")

    def abcd(self, frequency):
        """ABCD matrices of the whole cascade, shape (..., 2, 2)."""
        omega = 2.0 * math.pi * check_frequencies(frequency)
        half = (self.resistance + 1j * omega * self.inductance) / 2.0
        shunt = self.conductance + 1j * omega * self.capacitance
        one = np.ones_like(half)
        zero = np.zeros_like(half)

        series = np.stack([np.stack([one, half], -1), np.stack([zero, one], -1)], -2)
        parallel = np.stack([np.stack([one, zero], -1), np.stack([shunt, one], -1)], -2)
        section = series @ parallel @ series

        total = np.broadcast_to(np.eye(2, dtype=complex), section.shape).copy()
        for _ in range(self.sections):
            total = total @ section
        return total

    def input_impedance(self, frequency):
        """Impedance into the near end with the far end shorted or open."""
        matrix = self.abcd(frequency)
        if self.end == SHORT:
            return matrix[..., 0, 1] / matrix[..., 1, 1]
        if self.end == OPEN:
            return matrix[..., 0, 0] / matrix[..., 1, 0]
        raise LineError("a through line has no single input impedance; use abcd()")


def line_ladder(form, end, zc, eps_eff, length, loss, fit_frequency, sections, series_share=0.5):
    """Ladder of a line of given Zc, eps_eff, length and loss.

    A fixed R cannot follow the sqrt(f) term of the loss, so alpha is taken at
    fit_frequency and the ladder matches the line there only. We split that alpha
    evenly between series R and shunt G (R/L = G/C), because this keeps Zc real as
    Zc tanh(gamma l) assumes. With all of it in R the Q of a short line comes out
    at half the closed form. A through section of plain metal rails has no
    dielectric loss to speak of, so it takes series_share = 1.
    """
    zc = check_positive("zc", zc, " ohm")
    eps_eff = check_positive("eps_eff", eps_eff)
    length = check_positive("length", length, " m")
    fit_frequency = check_positive("fit frequency", fit_frequency, " Hz")
    if not isinstance(loss, Loss):
        raise LineError(f"loss must be a Loss, got {loss!r}")
    if end == SHORT:
        check_inductive(eps_eff, length, fit_frequency)
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise LineError(f"sections must be a whole number of at least 1, got {sections!r}")

    if not 0.0 <= series_share <= 1.0:
        raise LineError(f"series share must lie from 0 to 1, got {series_share!r}")
    alpha = float(loss.alpha(fit_frequency))
    step = length / sections
    return Ladder(
        form=form,
        end=end,
        sections=sections,
        resistance=2.0 * series_share * alpha * zc * step,
        inductance=zc * math.sqrt(eps_eff) / C0 * step,
        capacitance=math.sqrt(eps_eff) / (zc * C0) * step,
        conductance=2.0 * (1.0 - series_share) * alpha / zc * step,
    )
