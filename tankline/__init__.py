"""Shorted-line tank inductor: closed form, RLGC ladder and its SPICE."""

from .closed_form import PAPER_LOSS, LineError, Loss, leq, qeq, zin_shorted
from .design import BUFFER_STUBS, FIT_FREQUENCY, Stub, TankLine, tank_summary
from .ladder import Ladder, line_ladder
from .spice import OutputError, read_figures, read_impedance, subcircuit
