"""Tests of the band search testbench script and its parser."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import search_bench  # noqa: E402
from search_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "search"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

def corner_output(corner="tt", checks=394, failed=0, misses=None, count=None):
    misses = failed if misses is None else misses
    count = str(failed) if count is None else count
    lines = [f"table: {corner}, band 0 at 0.60 V tune: 73.0000 GHz"]
    lines += [f"miss: {corner}, case {index}: band 111 expected" for index in range(misses)]
    lines += [f"search_bench: {corner}, {checks} checks, {failed} failed", f"failures = {count}"]
    return "\n".join(lines) + "\n"


# parser

def test_clean_run_reads_zero():
    assert search_bench.parse_output(corner_output(), "tt") == (0, 394)


def test_failures_are_counted():
    assert search_bench.parse_output(corner_output("ss_hot", failed=3), "ss_hot") == (3, 394)


@pytest.mark.parametrize("text", [
    "",
    corner_output().replace("failures = 0\n", ""),
    corner_output(count="two"),
    corner_output(count="-1"),
    corner_output(count="1.5"),
    corner_output() + "failures = 0\n",
    corner_output(checks=0),
    corner_output(failed=2, count="1"),
    corner_output(failed=2, misses=1),
    corner_output().replace("search_bench: tt", "search_bench: ff_cold"),
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(BenchError):
        search_bench.parse_output(text, "tt")


# whole script on a linear test model

def copy_project(destination):
    for relative in ("benches/search_bench.py", "logic/search_bench.sv", "logic/band_search.sv"):
        target = destination / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, target)
    return destination


def run_bench(project, model, work):
    return subprocess.run([sys.executable, str(project / "benches" / "search_bench.py"),
                           "--model-dir", str(model), "--dir", str(work)],
                          capture_output=True, text=True, env={"PATH": os.environ["PATH"]})


def figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(lines) == 1
    return int(lines[0].split("=")[1])


def test_search_passes_on_the_linear_model(tmp_path):
    result = run_bench(ROOT, CASES / "linear_model", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result) == 0
    for corner in CORNERS:
        assert f"search_bench: {corner}, 0 of " in result.stdout


def test_planted_bit_keep_fault_is_caught(tmp_path):
    project = copy_project(tmp_path / "project")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "search_bit_keep.patch")],
                   cwd=project, check=True, capture_output=True)
    result = run_bench(project, CASES / "linear_model", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figure(result) > 0


def test_search_that_ignores_cmp_valid_is_caught(tmp_path):
    project = copy_project(tmp_path / "project")
    source = project / "logic" / "band_search.sv"
    text = source.read_text()
    wait_low = "WAIT_LOW:     if (!valid_sync) state <= WAIT_HIGH;"
    assert wait_low in text
    source.write_text(text.replace(wait_low, "WAIT_LOW:     state <= WAIT_HIGH;"))
    result = run_bench(project, CASES / "linear_model", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figure(result) > 0
    assert "without a fresh compare" in result.stdout


def test_model_rising_with_the_code_fails_the_table_check(tmp_path):
    result = run_bench(ROOT, CASES / "rising_model", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result) > 0
    assert "model frequency falls" in result.stdout


def test_missing_corner_parameters_fail(tmp_path):
    model = tmp_path / "model"
    shutil.copytree(CASES / "linear_model", model)
    (model / "corners" / "ss_hot" / "vco_params.svh").unlink()
    result = run_bench(ROOT, model, tmp_path / "work")
    assert result.returncode != 0
    assert "failures = " not in result.stdout
    assert "ss_hot" in result.stderr


def test_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / "model"
    shutil.copytree(CASES / "linear_model", model)
    (model / "vco_model.sv").write_text("module vco_model (input logic [2:0] band\n")
    result = run_bench(ROOT, model, tmp_path / "work")
    assert result.returncode != 0
    assert "failures = " not in result.stdout
