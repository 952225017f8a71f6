#!/usr/bin/env python3
"""Block run of varactor_pair: C-V at 77 GHz per side at every corner, gate bias, oxide and settling."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks.bank_run import (  # noqa: E402
    BUILD, MeasureError, ac_deck, corner_levels, read_named, results, settle_time, side_table, verdict,
)
from tools import kitsim  # noqa: E402

COMMAND = "python3 blocks/varactor_run.py"
CIRCUIT = ROOT / "circuits" / "varactor_pair.sp"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
VTUNES = [round(0.1 * step, 1) for step in range(13)]

# targets per side
SIDE_MIN_FF = 3.7
TOP_BUDGET_FF = 8.0
RANGE_BUDGET_FF = 15.0
BUDGET_TOLERANCE = 0.2
OXIDE_BUDGET_V = 1.25
OXIDE_LIMIT_V = 1.32
INVERSION_MARGIN_V = 0.1
SETTLE_MAX_PS = 300.0

SWING_V = 0.29
RAMP_S = 200e-12
SETTLE_TOLERANCE_V = 0.03
SHORT_LENGTH = "0.13u"


def label(vtune):
    return int(round(vtune * 10))


def cv_deck(corner_name, circuit=CIRCUIT):
    _, vctl = corner_levels(corner_name)
    body = "\n".join([
        f".include {circuit}",
        f"vctl vctl 0 {vctl}",
        "vtune vtune 0 0.6",
        "xvar tp tn vtune vctl 0 varactor_pair",
    ])
    cases = []
    for vtune in VTUNES:
        index = label(vtune)
        before = [
            f"alter vtune dc = {vtune}",
            "op",
            "let vgate = v(xvar.gatep)",
            "let vth = @n.xvar.xvarp.nsg13_lv_pmos[vth]",
            f'echo "RESULT bias {index} $&vgate $&vth"',
            "destroy all",
        ]
        after = [
            "let gain = mag(v(xvar.gatep))/0.5",
            f'echo "RESULT gain {index} $&gain"',
        ]
        cases.append((index, before, after))
    return ac_deck(corner_name, f"varactor_pair C-V, {corner_name}", body, cases)


def with_length(line):
    line, count = re.subn(r"\bl=\S+", f"l={SHORT_LENGTH}", line)
    if count != 1:
        raise MeasureError(f"no finger length on {line!r}")
    return line


def with_rf_mode(line):
    return line + " rfmode=1"


# Variants of the drawn pair for comparison: the minimum finger length, and
# the kit's RF form of the device, which adds gate, bulk and well resistance
# and non-quasi-static charge.
VARIANTS = {
    "short": (f"fingers at {SHORT_LENGTH.replace('u', ' um')}", with_length),
    "rf": ("kit RF model (rfmode=1)", with_rf_mode),
}


def variant_circuit(name):
    """A copy of the pair with one change on each varactor instance line."""
    _, change = VARIANTS[name]
    lines = []
    changed = 0
    for line in CIRCUIT.read_text().splitlines():
        if line.startswith("xvar"):
            line = change(line)
            changed += 1
        lines.append(line)
    if changed != 2:
        raise MeasureError(f"expected two varactor instances in {CIRCUIT}, found {changed}")
    folder = BUILD / "varactor"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"varactor_pair_{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def keyed(rows, fields):
    table = {}
    for row in rows:
        table[int(row[0])] = row[1:] if fields > 2 else row[1]
    return table


def analyse(log):
    """C, Q, gate bias, oxide and inversion figures of one corner's C-V log."""
    labels = [label(vtune) for vtune in VTUNES]
    sides = side_table(log, labels)
    bias = keyed(results(log, "bias", 3), 3)
    gain = keyed(results(log, "gain", 2), 2)
    for index in labels:
        if index not in bias or index not in gain:
            raise MeasureError(f"no bias or gate gain at vtune {index / 10:.1f} V")
    capacitance = {index: sides[index][0] for index in labels}
    figures = {
        "c": capacitance,
        "q": {index: sides[index][1] for index in labels},
        "lower": capacitance[2] - capacitance[6],
        "upper": capacitance[6] - capacitance[10],
        "vgate": bias[6][0],
        "vgate_low": bias[2][0],
    }

    # oxide over the tune range at peak gate swing
    worst = 0.0
    for index in range(2, 11):
        swing = SWING_V * gain[index]
        across = bias[index][0] - index / 10
        worst = max(worst, abs(across + swing), abs(across - swing))
    figures["oxide"] = worst

    # inversion edge at vtune 1.0 V (PSP gives the pmos threshold as a positive number)
    swing = SWING_V * gain[10]
    figures["gate_well_min"] = bias[10][0] - 1.0 - swing
    figures["inversion_floor"] = -bias[10][1] + INVERSION_MARGIN_V
    figures["gate_swing"] = max(SWING_V * gain[index] for index in range(2, 11))
    return figures


def settle_deck(corner_name, data_name, vtune=0.2):
    vdd, vctl = corner_levels(corner_name)
    ramp = f"{RAMP_S:g}"
    return "\n".join([
        f"varactor_pair settling, {corner_name}",
        kitsim.header(corner_name),
        f".include {CIRCUIT}",
        f"vtp tp 0 pwl(0 0 {ramp} {vdd})",
        f"vtn tn 0 pwl(0 0 {ramp} {vdd})",
        f"vctl vctl 0 pwl(0 0 {ramp} {vctl})",
        f"vsource source 0 {vtune}",
        "rtune source vtune 1k",
        "xvar tp tn vtune vctl 0 varactor_pair",
        ".options method=gear reltol=1e-4",
        ".save v(xvar.gatep) v(vtune)",
        ".tran 0.5p 5n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_name} v(xvar.gatep) v(vtune)",
        ".endc",
        ".end",
        "",
    ])


def run_cv(corner_name, circuit=CIRCUIT, tag=""):
    folder = BUILD / "varactor" / f"{corner_name}{tag}"
    log = kitsim.run(cv_deck(corner_name, circuit), folder)
    return analyse(log)


def run_settle(corner_name, final):
    folder = BUILD / "varactor" / f"{corner_name}_settle"
    kitsim.run(settle_deck(corner_name, "settle.txt"), folder)
    data = read_named(folder / "settle.txt")
    for key in ("time", "v(xvar.gatep)", "v(vtune)"):
        if key not in data:
            raise MeasureError(f"{folder}/settle.txt has no column {key}")
    time, gate, well = data["time"], data["v(xvar.gatep)"], data["v(vtune)"]
    return {
        "settle_ps": 1e12 * settle_time(time, gate, SETTLE_TOLERANCE_V, RAMP_S, final),
        "peak_v": float(np.max(gate - well)),
    }


def report(cv, variants, settle):
    lines = [
        "# varactor_pair block run",
        "",
        f"The figures below come from the schematic (circuits/varactor_pair.sp with its estimated wire loads) and are written by `{COMMAND}`.",
        "Each side is driven at 77 GHz against the other, with tp and tn at the corner's vdd, and C = Im(Y)/omega is the capacitance of one side to the differential virtual ground, through its coupling cap.",
        "",
        "## Tuning",
        "",
        f"Each half of the tune range must move at least {SIDE_MIN_FF} fF a side (1.2 band steps) at every corner. The budget at tt is about {TOP_BUDGET_FF:.0f} fF at vtune 1.0 V and {RANGE_BUDGET_FF:.0f} fF more at 0.2 V, judged within {BUDGET_TOLERANCE * 100:.0f} %.",
        "",
        "| Corner | C(0.2) (fF) | C(0.6) (fF) | C(1.0) (fF) | C(0.2) - C(0.6) | C(0.6) - C(1.0) | Weaker side | Q at 0.2 / 0.6 / 1.0 V |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner_name in CORNERS:
        figures = cv[corner_name]
        c, q = figures["c"], figures["q"]
        weaker = min(figures["lower"], figures["upper"])
        lines.append(
            f"| {corner_name} | {c[2]:.2f} | {c[6]:.2f} | {c[10]:.2f} | {figures['lower']:.2f} | "
            f"{figures['upper']:.2f} | {verdict(weaker >= SIDE_MIN_FF)} | {q[2]:.0f} / {q[6]:.0f} / {q[10]:.0f} |"
        )
    tt = cv["tt"]["c"]
    top_ok = abs(tt[10] - TOP_BUDGET_FF) <= BUDGET_TOLERANCE * TOP_BUDGET_FF
    range_ok = abs(tt[2] - tt[10] - RANGE_BUDGET_FF) <= BUDGET_TOLERANCE * RANGE_BUDGET_FF
    lines += [
        "",
        "| Budget at tt | Value (fF) | Budget (fF) | |",
        "|---|---|---|---|",
        f"| C(1.0) | {tt[10]:.2f} | {TOP_BUDGET_FF:.0f} | {verdict(top_ok)} |",
        f"| C(0.2) - C(1.0) | {tt[2] - tt[10]:.2f} | {RANGE_BUDGET_FF:.0f} | {verdict(range_ok)} |",
        "",
        "## C-V",
        "",
        "C per side in fF against vtune. Frequency rises with vtune, so C must fall across 0.2 to 1.0 V.",
        "",
        "| vtune (V) | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for vtune in VTUNES:
        index = label(vtune)
        lines.append(f"| {vtune:.1f} | " + " | ".join(f"{cv[name]['c'][index]:.2f}" for name in CORNERS) + " |")
    lines += [
        "",
        "## Gate bias and oxide",
        "",
        f"The oxide figure is the largest gate to well voltage over vtune 0.2 to 1.0 V with the gate swinging as the tank does at {SWING_V} V peak a side (the gate swing is the tank swing times the AC gain from tp to the gate). Its budget is {OXIDE_BUDGET_V} V, inside the {OXIDE_LIMIT_V} V limit of the specification. At vtune 1.0 V the gate must stay {INVERSION_MARGIN_V} V above the inversion threshold at the bottom of its swing.",
        "",
        "| Corner | Gate bias (V) | Gate swing (V) | Oxide (V) | | Lowest gate to well (V) | Floor (V) | |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner_name in CORNERS:
        figures = cv[corner_name]
        lines.append(
            f"| {corner_name} | {figures['vgate']:.3f} | {figures['gate_swing']:.3f} | {figures['oxide']:.3f} | "
            f"{verdict(figures['oxide'] <= OXIDE_BUDGET_V)} | {figures['gate_well_min']:.3f} | "
            f"{figures['inversion_floor']:.3f} | {verdict(figures['gate_well_min'] >= figures['inversion_floor'])} |"
        )
    lines += [
        "",
        "## Gate settling",
        "",
        f"vcc (at tp and tn) and vctl ramp together in {RAMP_S * 1e12:.0f} ps with vtune held at 0.2 V through 1 kohm. The time is counted from the end of the ramp until the gate stays within {SETTLE_TOLERANCE_V * 1e3:.0f} mV of its operating point at vtune 0.2 V. The peak is the largest gate to well voltage during the ramp, when the coupling caps lift the gates.",
        "",
        "| Corner | Settling (ps) | Target (ps) | | Peak gate to well (V) | Limit (V) | |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner_name, figures in settle.items():
        lines.append(
            f"| {corner_name} | {figures['settle_ps']:.0f} | {SETTLE_MAX_PS:.0f} | {verdict(figures['settle_ps'] <= SETTLE_MAX_PS)} | "
            f"{figures['peak_v']:.3f} | {OXIDE_LIMIT_V} | {verdict(figures['peak_v'] <= OXIDE_LIMIT_V)} |"
        )
    lines += [
        "",
        "## Variants",
        "",
        "The same pair with one change and every size kept, to show why the fingers are not at minimum length and how far the figures above depend on the kit's default (quasi-static) MOS model.",
        "",
        "| Variant | Corner | C(0.2) (fF) | C(0.6) (fF) | C(1.0) (fF) | C(0.2) - C(0.6) | C(0.6) - C(1.0) | Q at 0.6 V | Weaker side |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (name, corner_name), figures in variants.items():
        c = figures["c"]
        weaker = min(figures["lower"], figures["upper"])
        lines.append(
            f"| {VARIANTS[name][0]} | {corner_name} | {c[2]:.2f} | {c[6]:.2f} | {c[10]:.2f} | {figures['lower']:.2f} | "
            f"{figures['upper']:.2f} | {figures['q'][6]:.1f} | {verdict(weaker >= SIDE_MIN_FF)} |"
        )
    lines.append("")
    return "\n".join(lines)


def main():
    cv = {corner_name: run_cv(corner_name) for corner_name in CORNERS}
    variants = {}
    for name in VARIANTS:
        path = variant_circuit(name)
        for corner_name in ("tt", "ss_cold"):
            variants[name, corner_name] = run_cv(corner_name, path, f"_{name}")
    settle = {corner_name: run_settle(corner_name, cv[corner_name]["vgate_low"]) for corner_name in ("tt", "ss_cold")}
    text = report(cv, variants, settle)
    target = ROOT / "doc" / "blocks" / "varactor.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text)
    print(f"wrote {target.relative_to(ROOT)}, {text.count('**miss**')} misses")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, kitsim.SimError) as error:
        print(f"varactor_run: {error}", file=sys.stderr)
        sys.exit(1)
