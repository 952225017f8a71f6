#!/usr/bin/env python3
"""Self-checking testbench of the band search around each corner's real-number model, in Icarus."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCES = (ROOT / "logic" / "search_bench.sv", ROOT / "logic" / "band_search.sv")


class BenchError(RuntimeError):
    pass


def parse_output(text, corner):
    """Failed checks of one corner's run, from its summary and count lines."""
    counts = re.findall(r"^failures = (.*)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"{corner}: expected one 'failures = ' line, found {len(counts)}")
    if not re.fullmatch(r"\d+", counts[0].strip()):
        raise BenchError(f"{corner}: failure count is not a whole number: {counts[0].strip()}")
    failures = int(counts[0])

    summary = re.findall(rf"^search_bench: {re.escape(corner)}, (\d+) checks, (\d+) failed$", text, re.MULTILINE)
    if len(summary) != 1:
        raise BenchError(f"{corner}: no summary line for this corner")
    checks, failed = (int(value) for value in summary[0])
    if checks == 0:
        raise BenchError(f"{corner}: the bench made no checks")
    if failed != failures:
        raise BenchError(f"{corner}: summary says {failed} failed, count line says {failures}")
    misses = len(re.findall(r"^miss: ", text, re.MULTILINE))
    if misses != failures:
        raise BenchError(f"{corner}: {misses} miss lines for {failures} failures")
    return failures, checks


def run_corner(corner, model_dir, work):
    params = model_dir / "corners" / corner / "vco_params.svh"
    model = model_dir / "vco_model.sv"
    for path in (params, model, *SOURCES):
        if not path.is_file():
            raise BenchError(f"{corner}: missing {path}")

    image = work / f"search_bench_{corner}.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(params.parent), "-s", "search_bench",
                       "-o", str(image), *map(str, SOURCES), str(model)]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (work / f"compile_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{corner}: iverilog failed (exit {result.returncode}):\n{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(image), f"+corner={corner}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"run_{corner}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{corner}: vvp failed (exit {result.returncode})")
    for line in output.splitlines():
        if line.startswith(("table:", "miss:")):
            print(line)
    return parse_output(output, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder when SIGNOFF_DIR is not set")
    parser.add_argument("--model-dir", default=str(ROOT / "model"),
                        help="folder with vco_model.sv and corners/<corner>/vco_params.svh")
    arguments = parser.parse_args()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or arguments.dir
                        or ROOT / "build" / "logic" / "search_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    model_dir = pathlib.Path(arguments.model_dir).resolve()

    total = 0
    broken = []
    for corner in CORNERS:
        try:
            failures, checks = run_corner(corner, model_dir, work)
        except BenchError as error:
            print(f"search_bench: {error}", file=sys.stderr)
            broken.append(corner)
            continue
        print(f"search_bench: {corner}, {failures} of {checks} checks failed")
        total += failures

    if broken:
        print(f"search_bench: no result at {', '.join(broken)}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
