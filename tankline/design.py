"""The tank line and the buffer's matching sections."""

import math
from dataclasses import dataclass, field

from . import closed_form
from .closed_form import PAPER_LOSS, LineError, Loss, check_positive, cps_impedance
from .ladder import BALANCED, SHORT, SINGLE, THROUGH, line_ladder

FIT_FREQUENCY = 77e9


# Zc and eps_eff are the S-CPS of "Design of a 77-GHz LC-VCO With a Slow-Wave
# Coplanar Stripline-Based Inductor", Section III.C: 76 ohm, and 14 from its 107 pH
# at 80 GHz for 98.4 um. Length and loss scale are solved from the Leq and Q
# targets below unless a length is given.
@dataclass(frozen=True)
class TankLine:
    zc: float = 76.0
    eps_eff: float = 14.0
    leq_target: float = 21.4e-12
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
    Stub("buffer_series_line", THROUGH, 150e-6),
    Stub("buffer_shunt_stub", SHORT, 300e-6),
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



# Tank rails from the line's open end past each block's taps. The rails are a
# coplanar pair of the same slow-wave construction as the line, so they take its
# eps_eff and loss per mm, and their Zc follows from the drawn width and gap.
# Their loss is all conductor loss, so it sits in the series R.
@dataclass(frozen=True)
class TankBus:
    PORTS = ("pair", "bank", "varactor", "buffer")

    width: float = 6e-6
    gap: float = 2e-6
    eps_eff: float = TankLine.eps_eff
    sections: int = 2
    # (tap, length of rail before it), in floorplan order from the line's open end.
    # The pair sits between the bank and the varactor, at the middle of the
    # tank's capacitance. At the line's end, with 40 um of rail between it and
    # the capacitance, it did not start at ss_hot.
    segments: tuple = (("bank", 15e-6), ("pair", 18.6e-6), ("varactor", 11.6e-6), ("buffer", 12e-6))

    def zc(self):
        return cps_impedance(self.width, self.gap, self.eps_eff)

    def loss(self):
        return TankLine().loss()

    def ladders(self, fit_frequency=FIT_FREQUENCY):
        return [
            (tap, line_ladder(BALANCED, THROUGH, self.zc(), self.eps_eff,
                              check_positive(f"rail length before {tap}", length, " m"),
                              self.loss(), fit_frequency, self.sections, series_share=1.0))
            for tap, length in self.segments
        ]

    def taps(self):
        taps = [tap for tap, _ in self.segments]
        if sorted(taps) != sorted(self.PORTS):
            raise LineError(f"the floorplan must place each of {', '.join(self.PORTS)} once, got {', '.join(taps)}")
        return taps
