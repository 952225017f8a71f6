#!/usr/bin/env python3
"""Reset test of the band search in Icarus: output bits that are X or Z after reset."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "logic" / "search_reset.sv", ROOT / "logic" / "band_search.sv")


class BenchError(RuntimeError):
    pass


def parse_output(text):
    """Unknown output bits counted by the reset test, checked against its summary line."""
    counts = re.findall(r"^unknown_outputs = (.*)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"expected one 'unknown_outputs = ' line, found {len(counts)}")
    if not re.fullmatch(r"\d+", counts[0].strip()):
        raise BenchError(f"unknown output count is not a whole number: {counts[0].strip()}")
    unknown = int(counts[0])

    summary = re.findall(r"^search_reset: (\d+) samples, (\d+) unknown bits, (\d+) wrong values$",
                         text, re.MULTILINE)
    if len(summary) != 1:
        raise BenchError("no summary line")
    samples, summed, wrong = (int(value) for value in summary[0])
    if samples == 0:
        raise BenchError("the reset test took no samples")
    if summed != unknown:
        raise BenchError(f"summary says {summed} unknown bits, count line says {unknown}")
    return unknown, samples, wrong


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or arguments.dir
                        or ROOT / "build" / "logic" / "search_reset").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        for path in SOURCES:
            if not path.is_file():
                raise BenchError(f"missing {path}")
        image = work / "search_reset.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", "search_reset", "-o", str(image),
                                 *map(str, SOURCES)], capture_output=True, text=True)
        (work / "compile.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed (exit {result.returncode}):\n{result.stderr}")
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        output = result.stdout + result.stderr
        (work / "run.log").write_text(output)
        if result.returncode != 0:
            raise BenchError(f"vvp failed (exit {result.returncode})")
        unknown, samples, wrong = parse_output(output)
    except BenchError as error:
        print(f"search_reset: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith(("unknown:", "wrong:")):
            print(line)
    print(f"search_reset: {samples} samples, {wrong} known values other than band 0 and done 0")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
