"""Tests of the corner spread's reading and arithmetic."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import spread  # noqa: E402
from blocks.spread import SpreadError  # noqa: E402


def write_log(path, text):
    path.write_text(text)
    return path


def test_read_edges_of_a_post_log(tmp_path):
    log = write_log(tmp_path / "post.log", "| band | ... |\ntop 84.210 GHz, bottom 74.650 GHz\nedge_margin_mhz = -2350.0\n")
    top, bottom = spread.read_edges(log)
    assert top == pytest.approx(84.21e9)
    assert bottom == pytest.approx(74.65e9)


@pytest.mark.parametrize("text", [
    "",
    "edge_margin_mhz = 100\n",
    "top 84.2 GHz, bottom x GHz\n",
    "top 74.6 GHz, bottom 84.2 GHz\n",
    "top 84.2 GHz, bottom 74.6 GHz\ntop 84.2 GHz, bottom 74.6 GHz\n",
])
def test_read_edges_fails_on_garbled_logs(tmp_path, text):
    with pytest.raises(SpreadError):
        spread.read_edges(write_log(tmp_path / "post.log", text))


def test_read_edges_fails_on_a_missing_log(tmp_path):
    with pytest.raises(SpreadError):
        spread.read_edges(tmp_path / "absent" / "post.log")


def test_shifts_against_tt():
    table = spread.shifts({"tt": (80e9, 70e9), "ss_hot": (76e9, 66.5e9), "ff_cold": (82.4e9, 72.1e9)})
    assert table["tt"] == (0.0, 0.0)
    assert table["ss_hot"] == pytest.approx((-0.05, -0.05))
    assert table["ff_cold"] == pytest.approx((0.03, 0.03))
    with pytest.raises(SpreadError):
        spread.shifts({"ss_hot": (76e9, 66.5e9)})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_extremes_in_both_orders(order):
    values = {"a": (-0.02, -0.059), "b": (0.031, 0.012)}
    table = {corner: values[corner] for corner in order}
    (fall, fall_corner), (rise, rise_corner) = spread.extremes(table)
    assert (fall, fall_corner) == (-0.059, "a")
    assert (rise, rise_corner) == (0.031, "b")
