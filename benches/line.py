#!/usr/bin/env python3
"""The tank_line ladder in ngspice against Zc tanh(gamma l) at 77 GHz."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tankline import OutputError, TankLine, read_impedance  # noqa: E402
from tools import kitsim  # noqa: E402

FREQUENCY = 77e9
LADDER = ROOT / "build" / "tank_line.sp"


class BenchError(RuntimeError):
    pass


def deck(ladder_path, header_path=None):
    lines = ["* tank_line input impedance at 77 GHz"]
    if header_path:
        lines.append(f".include {header_path}")
    lines += [
        f".include {ladder_path}",
        "xline ta tb 0 tank_line",
        "",
        "* 1 A into ta and out of tb, so v(ta, tb) reads as Z",
        "iin tb ta dc 0 ac 1",
        ".save v(ta) v(tb)",
        "",
        ".control",
        f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
        "let line_z = v(ta) - v(tb)",
        "let line_z_real = real(line_z)",
        "let line_z_imag = imag(line_z)",
        "print line_z_real line_z_imag",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(simulated, closed):
    """Error against the closed form in percent, and Q = Im Z / Re Z of the simulation."""
    if closed == 0:
        raise BenchError("the closed-form impedance is zero")
    if simulated.real <= 0:
        raise BenchError(f"the simulated ladder has no loss or a negative one: Z = {simulated:.6g} ohm")
    return abs(simulated - closed) / abs(closed) * 100.0, simulated.imag / simulated.real


def measure(ladder_path, folder, header_path=None):
    ladder_path = pathlib.Path(ladder_path).resolve()
    if not ladder_path.is_file():
        raise BenchError(f"{ladder_path} is missing; build it with 'python3 -m tankline tank build/tank_line.sp'")
    if header_path and not pathlib.Path(header_path).is_file():
        raise BenchError(f"SIGNOFF_HEADER names {header_path}, which is missing")

    log = kitsim.run(deck(ladder_path, header_path), folder, "line")
    simulated = read_impedance(log)
    closed = complex(TankLine().zin(FREQUENCY))
    return figures(simulated, closed)


def main(ladder_path=LADDER):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("line: SIGNOFF_DIR is not set; it must name the run folder", file=sys.stderr)
        return 1
    try:
        error, q = measure(ladder_path, folder, os.environ.get("SIGNOFF_HEADER") or None)
    except (BenchError, OutputError, kitsim.SimError, OSError) as failure:
        print(f"line: {failure}", file=sys.stderr)
        return 1
    print(f"z_error_pct = {error:.4f}")
    print(f"q_77ghz = {q:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
