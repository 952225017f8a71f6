"""Tests of the unit figures of the band_bank block run."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import bank_run  # noqa: E402
from blocks.bank_run import MeasureError  # noqa: E402

OMEGA = 2 * math.pi * 77e9

SCHEMATIC = """.subckt band_cell tp tn gate bias gnd
xswitch platep gate platen gnd sg13_lv_nmos w=27u l=0.13u ng=6 rfmode=1
+ as=6.66p ad=6.66p ps=38.96u pd=38.96u
xclampp platep gate gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
.ends band_cell
"""


# Ron from an admittance

@pytest.mark.parametrize("resistance", [20.0, 51.5, 120.0])
def test_on_resistance_of_a_series_rc(resistance):
    admittance = 1 / (resistance + 1 / (1j * OMEGA * 30e-15))
    assert bank_run.on_resistance(admittance.real, admittance.imag) == pytest.approx(resistance, rel=1e-9)


def test_on_resistance_of_a_switch_with_its_junctions():
    # 100 ohm across 2 fF of junction reads R / (1 + (omega R C)^2), about 1 % low
    admittance = 1 / 100.0 + 1j * OMEGA * 2e-15
    expected = 100.0 / (1 + (OMEGA * 100.0 * 2e-15) ** 2)
    assert bank_run.on_resistance(admittance.real, admittance.imag) == pytest.approx(expected, rel=1e-9)
    assert 98.0 < expected < 99.5


def test_on_resistance_fails_without_loss():
    with pytest.raises(MeasureError, match="no loss"):
        bank_run.on_resistance(0.0, 1e-3)
    with pytest.raises(MeasureError, match="no loss"):
        bank_run.on_resistance(-1e-3, 1e-3)


# the switch and the comparison form taken from the schematic

def test_switch_line_keeps_sizes_and_continuation():
    line = bank_run.switch_line(SCHEMATIC, "d", "g", "s", "0")
    assert line.split()[:6] == ["xswitch", "d", "g", "s", "0", "sg13_lv_nmos"]
    assert "w=27u" in line and "as=6.66p" in line and "rfmode=1" in line


def test_switch_line_fails_without_a_switch():
    with pytest.raises(MeasureError, match="no instance xswitch"):
        bank_run.switch_line(SCHEMATIC.replace("xswitch", "xother"), "d", "g", "s", "0")


def test_quasi_static_takes_out_every_rf_mode():
    text = bank_run.quasi_static(SCHEMATIC)
    assert "rfmode" not in text
    assert text.count("sg13_lv_nmos") == 2


def test_quasi_static_fails_on_a_schematic_without_rf_form():
    with pytest.raises(MeasureError, match="no device in the RF form"):
        bank_run.quasi_static(SCHEMATIC.replace(" rfmode=1", ""))
