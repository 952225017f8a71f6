"""Tests of the band search reset test and its parser."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import search_reset  # noqa: E402
from search_reset import BenchError  # noqa: E402

def output(samples=10, summed=0, wrong=0, count=None):
    count = str(summed) if count is None else count
    return (f"search_reset: {samples} samples, {summed} unknown bits, {wrong} wrong values\n"
            f"unknown_outputs = {count}\n")


# parser

def test_clean_reset_reads_zero():
    assert search_reset.parse_output(output()) == (0, 10, 0)


def test_unknown_bits_are_counted():
    assert search_reset.parse_output(output(summed=4, wrong=1)) == (4, 10, 1)


@pytest.mark.parametrize("text", [
    "",
    output().replace("unknown_outputs = 0\n", ""),
    output(count="x"),
    output(count="-2"),
    output() + "unknown_outputs = 0\n",
    output(samples=0),
    output(summed=3, count="0"),
    "unknown_outputs = 0\n",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(BenchError):
        search_reset.parse_output(text)


# whole script

def run_reset(project, work):
    return subprocess.run([sys.executable, str(project / "benches" / "search_reset.py"), "--dir", str(work)],
                          capture_output=True, text=True, env={"PATH": os.environ["PATH"]})


def figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1
    return int(lines[0].split("=")[1])


def copy_project(destination):
    for relative in ("benches/search_reset.py", "logic/search_reset.sv", "logic/band_search.sv"):
        target = destination / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, target)
    return destination


def test_band_search_resets_to_known_outputs(tmp_path):
    result = run_reset(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result) == 0


def test_band_register_without_reset_is_caught(tmp_path):
    project = copy_project(tmp_path / "project")
    source = project / "logic" / "band_search.sv"
    text = source.read_text()
    reset_line = "            band      <= 3'b000;\n"
    assert text.count(reset_line) == 1
    source.write_text(text.replace(reset_line, ""))
    result = run_reset(project, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    # three band bits unknown at every sample until a search has run
    assert figure(result) >= 3


def test_rtl_that_does_not_compile_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / "logic" / "band_search.sv").write_text("module band_search (input logic clk\n")
    result = run_reset(project, tmp_path / "work")
    assert result.returncode != 0
    assert "unknown_outputs = " not in result.stdout
