"""The tank line and the buffer's matching sections."""

import math
from dataclasses import dataclass, field

from . import closed_form
from .closed_form import PAPER_LOSS, Loss, check_positive
from .ladder import BALANCED, SHORT, SINGLE, THROUGH, line_ladder

FIT_FREQUENCY = 77e9


# Zc is the S-CPS of "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar
# Stripline-Based Inductor", Section III.B. Length and loss scale are solved from
# the Leq and Q targets below unless a length is given.
@dataclass(frozen=True)
class TankLine:
    zc: float = 76.0
    eps_eff: float = 9.0
    leq_target: float = 69.7e-12
    leq_frequency: float = 79.5e9
    q_target: float = 20.0
    q_frequency: float = 77e9
    sections: int = 12
    length: float | None = None

    def solved_length(self):
        if self.length is not None:
            return check_positive("length", self.length, " m")
        return closed_form.length_for_leq(self.zc, self.eps_eff, self.leq_target, self.leq_frequency)

    def loss_scale(self):
        return closed_form.loss_scale_for_q(
            self.eps_eff, self.solved_length(), self.q_target, self.q_frequency, PAPER_LOSS
        )

    def loss(self):
        return PAPER_LOSS.scaled(self.loss_scale())

    def ladder(self, fit_frequency=FIT_FREQUENCY):
        return line_ladder(
            BALANCED, SHORT, self.zc, self.eps_eff, self.solved_length(), self.loss(),
            fit_frequency, self.sections,
        )

    def leq(self, frequency):
        return closed_form.leq(self.zc, self.eps_eff, self.solved_length(), frequency)

    def qeq(self, frequency):
        return closed_form.qeq(self.eps_eff, self.solved_length(), frequency, self.loss())

    def zin(self, frequency):
        return closed_form.zin_shorted(self.zc, self.eps_eff, self.solved_length(), frequency, self.loss())


@dataclass(frozen=True)
class Stub:
    name: str
    end: str
    length: float
    zc: float = 50.0
    eps_eff: float = 4.0
    loss: Loss = field(default=PAPER_LOSS)
    sections: int = 8

    def ladder(self, fit_frequency=FIT_FREQUENCY):
        return line_ladder(
            SINGLE, self.end, self.zc, self.eps_eff, self.length, self.loss, fit_frequency, self.sections
        )

    def ports(self):
        return "a b gnd" if self.end == THROUGH else "a gnd"


# Buffer matching, one entry a subcircuit; ends are THROUGH (series), SHORT or OPEN
BUFFER_STUBS = (
    Stub("buffer_series_line", THROUGH, 120e-6),
    Stub("buffer_shunt_stub", SHORT, 150e-6),
)


def tank_summary(tank, frequencies):
    """Rows of frequency, Leq and Q from the closed form and from the ladder's cascade."""
    ladder = tank.ladder()
    rows = []
    for frequency in frequencies:
        z_ladder = complex(ladder.input_impedance(frequency))
        rows.append({
            "frequency": frequency,
            "leq": float(tank.leq(frequency)),
            "q": float(tank.qeq(frequency)),
            "leq_ladder": z_ladder.imag / (2.0 * math.pi * frequency),
            "q_ladder": z_ladder.imag / z_ladder.real,
        })
    return rows

