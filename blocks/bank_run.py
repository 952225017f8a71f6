#!/usr/bin/env python3
"""Block run of band_bank: C and Q at 77 GHz per unit, bit and code, switch ripple, bias current and plate settling."""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tools import kitsim  # noqa: E402
from vcomeas import MeasureError, read_named  # noqa: E402

FREQ = 77e9
OMEGA = 2 * math.pi * FREQ
BUILD = ROOT / "build" / "blocks"
COMMAND = "python3 blocks/bank_run.py"
SCHEMATIC = ROOT / "circuits" / "band_bank.sp"
EXTRACTED = ROOT / "build" / "extracted" / "band_bank.spice"

# drawn cell, from layout/band_bank.py
CELL_SIZE = (91.46, 28.24)
ROWS_HEIGHT = 28.24

# plan per unit and side, typical
UNIT_ON_FF = 11.0
UNIT_OFF_FF = 6.4
UNIT_RATIO = 1.7
BUDGET_TOLERANCE = 0.05
Q_MIN = 8.0
RIPPLE_MAX_MV = 40.0
PLATE_FLOOR_V = -0.3
SETTLE_MAX_PS = 300.0
DIVIDER_ALLOWANCE_UA = 100.0

# transient drive
SWING_V = 0.35
RAMP_S = 200e-12
SETTLE_TOLERANCE_V = 0.03

BITS = {0: 1, 1: 2, 2: 4}
CELLS = {0: ["xcell0"], 1: ["xcell1a", "xcell1b"], 2: ["xcell2a", "xcell2b", "xcell2c", "xcell2d"]}


# measurement helpers

def results(log, key, fields):
    """Every 'RESULT key ...' line of a log, as tuples of floats of the given length."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if len(parts) < 2 or parts[0] != "RESULT" or parts[1] != key:
            continue
        if len(parts) != fields + 2:
            raise MeasureError(f"garbled RESULT line for {key}: {line!r}")
        try:
            values = tuple(float(text) for text in parts[2:])
        except ValueError:
            raise MeasureError(f"garbled RESULT line for {key}: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"non-finite value in RESULT line for {key}: {line!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"no RESULT line for {key} in the ngspice log")
    return rows


def side_figures(y_real, y_imag, omega=OMEGA):
    """Capacitance (F) and Q of one side from its admittance to the virtual ground."""
    if y_real <= 0:
        raise MeasureError(f"admittance has no loss (Re Y = {y_real:g} S), so the deck is broken")
    if y_imag <= 0:
        raise MeasureError(f"admittance is not capacitive (Im Y = {y_imag:g} S)")
    return y_imag / omega, y_imag / y_real


def ripple(time, wave, start):
    """Largest deviation of a wave from its own mean after start."""
    window = wave[time >= start]
    if len(window) < 10:
        raise MeasureError("too few samples in the ripple window")
    return float(np.max(np.abs(window - window.mean())))


def settle_time(time, wave, tolerance, reference, final=None):
    """Time after reference at which the wave last leaves tolerance of its final value.

    Without a final value (from an operating point) the mean of the last tenth
    of the run is taken, which is only right if the run is long enough.
    """
    tail = wave[time >= time[-1] - 0.1 * (time[-1] - time[0])]
    if len(tail) < 5:
        raise MeasureError("too few samples at the end of the settling run")
    if final is None:
        final = tail.mean()
    if np.max(np.abs(tail - final)) > tolerance:
        raise MeasureError("the node has not settled by the end of the run")
    outside = np.nonzero(np.abs(wave - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    return max(0.0, float(time[outside[-1]]) - reference)


def corner_levels(corner_name):
    corner = kitsim.corners()[corner_name]
    return float(corner["vdd"]), float(corner["params"]["vctl"])


def ac_deck(corner_name, title, body, cases):
    """AC deck at 77 GHz with tp and tn driven differentially at the corner's vdd.

    cases is a list of (label, lines before, lines after) run one after the
    other, the last item optional. Each prints 'RESULT tp label Re Im' and the
    same for tn, in siemens per volt of side drive.
    """
    vdd, _ = corner_levels(corner_name)
    lines = [
        title,
        kitsim.header(corner_name),
        f"vtp tp 0 dc {vdd} ac 0.5",
        f"vtn tn 0 dc {vdd} ac 0.5 180",
        body,
        ".control",
    ]
    for label, before, *after in cases:
        lines += before
        lines += [
            f"ac lin 1 {FREQ:g} {FREQ:g}",
            "let yp = -i(vtp)/0.5",
            "let yn = i(vtn)/0.5",
            "let ypr = real(yp)",
            "let ypi = imag(yp)",
            "let ynr = real(yn)",
            "let yni = imag(yn)",
            f'echo "RESULT tp {label} $&ypr $&ypi"',
            f'echo "RESULT tn {label} $&ynr $&yni"',
        ]
        lines += after[0] if after else []
        lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def side_table(log, labels):
    """C (fF) and Q per label from an ac_deck log, checking the two sides agree."""
    positive = {int(row[0]): row[1:] for row in results(log, "tp", 3)}
    negative = {int(row[0]): row[1:] for row in results(log, "tn", 3)}
    table = {}
    for label in labels:
        if label not in positive or label not in negative:
            raise MeasureError(f"no admittance for case {label}")
        c_p, q_p = side_figures(*positive[label])
        c_n, q_n = side_figures(*negative[label])
        if abs(c_p - c_n) > 0.02 * max(c_p, c_n):
            raise MeasureError(f"case {label}: tp and tn differ ({c_p*1e15:.3f} and {c_n*1e15:.3f} fF)")
        table[label] = (0.5 * (c_p + c_n) * 1e15, min(q_p, q_n))
    return table


def verdict(ok):
    return "meets" if ok else "**miss**"


# bank decks

def include_line(schematic=None):
    return f".include {schematic or SCHEMATIC}"


def quasi_static(text):
    """The schematic with every rfmode=1 taken out, for the comparison row."""
    if " rfmode=1" not in text:
        raise MeasureError("the schematic has no device in the RF form")
    return text.replace(" rfmode=1", "")


def instance_text(text, name):
    """One instance of the schematic with its continuation lines, on one line."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == [name]:
            words = line.split()
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    raise MeasureError(f"no instance {name} in the schematic")


def switch_line(text, drain, gate, source, bulk):
    """The unit's switch, as drawn in the schematic, on the given nodes."""
    words = instance_text(text, "xswitch")
    if len(words) < 6 or "=" in "".join(words[1:6]):
        raise MeasureError(f"xswitch is not a four-terminal instance: {' '.join(words)}")
    return " ".join(["xswitch", drain, gate, source, bulk, *words[5:]])


def ron_deck(corner_name, schematic_text):
    """The switch alone, on at the corner's vctl, driven drain against source at 77 GHz."""
    _, vctl = corner_levels(corner_name)
    return "\n".join([
        f"band_bank switch Ron, {corner_name}",
        kitsim.header(corner_name),
        "vd d 0 dc 0 ac 0.5",
        "vs s 0 dc 0 ac 0.5 180",
        f"vg g 0 {vctl}",
        switch_line(schematic_text, "d", "g", "s", "0"),
        ".control",
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        "let y = -i(vd)",
        "let yr = real(y)",
        "let yi = imag(y)",
        'echo "RESULT switch $&yr $&yi"',
        ".endc",
        ".end",
        "",
    ])


def on_resistance(y_real, y_imag):
    """Series resistance of a drain-source admittance (ohm)."""
    if y_real <= 0:
        raise MeasureError(f"the switch admittance has no loss (Re Y = {y_real:g} S)")
    return (1 / complex(y_real, y_imag)).real


def bit_deck(corner_name, bit, schematic=None):
    """One bit alone (its driver and cells), switched off then on."""
    _, vctl = corner_levels(corner_name)
    cells = [f"{name} tp tn gate bias 0 band_cell" for name in CELLS[bit]]
    body = "\n".join([
        include_line(schematic),
        f"vctl vctl 0 {vctl}",
        "vband band 0 0",
        "xdriver band gate bias vctl 0 band_driver",
        *cells,
    ])
    cases = [(0, ["alter vband dc = 0"]), (1, [f"alter vband dc = {vctl}"])]
    return ac_deck(corner_name, f"band_bank bit {bit}, {corner_name}", body, cases)


def code_deck(corner_name, schematic=None):
    _, vctl = corner_levels(corner_name)
    body = "\n".join([
        include_line(schematic),
        f"vctl vctl 0 {vctl}",
        "vband2 band2 0 0",
        "vband1 band1 0 0",
        "vband0 band0 0 0",
        "xbank tp tn band2 band1 band0 vctl 0 band_bank",
    ])
    cases = []
    for code in range(8):
        setup = [f"alter vband{bit} dc = {vctl if code >> bit & 1 else 0}" for bit in (2, 1, 0)]
        cases.append((code, setup))
    return ac_deck(corner_name, f"band_bank codes, {corner_name}", body, cases)


def current_deck(corner_name):
    """Operating point at every code, printing the current the bank draws from vctl."""
    vdd, vctl = corner_levels(corner_name)
    lines = [
        f"band_bank vctl current, {corner_name}",
        kitsim.header(corner_name),
        include_line(),
        f"vtp tp 0 {vdd}",
        f"vtn tn 0 {vdd}",
        f"vctl vctl 0 {vctl}",
        "vband2 band2 0 0",
        "vband1 band1 0 0",
        "vband0 band0 0 0",
        "xbank tp tn band2 band1 band0 vctl 0 band_bank",
        ".control",
    ]
    for code in range(8):
        lines += [f"alter vband{bit} dc = {vctl if code >> bit & 1 else 0}" for bit in (2, 1, 0)]
        lines += ["op", "let ictl = -i(vctl)", f'echo "RESULT ictl {code} $&ictl"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def plate_nodes(prefix="xbank."):
    nodes = []
    for bit in (0, 1, 2):
        for cell in CELLS[bit]:
            nodes += [f"{prefix}{cell}.platep", f"{prefix}{cell}.platen"]
    return nodes


def bank_transient(nodes, tran, data_name):
    """The bank instance, a transient and a wrdata file of the given nodes."""
    vectors = " ".join(f"v({node})" for node in nodes)
    return [
        "xbank tp tn band2 band1 band0 vctl 0 band_bank",
        ".options method=gear reltol=1e-4",
        ".save " + vectors,
        tran,
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_name} {vectors}",
        ".endc",
        ".end",
        "",
    ]


def swing_deck(corner_name, code, data_name):
    """Transient with the tank swinging SWING_V a side at 77 GHz."""
    vdd, vctl = corner_levels(corner_name)
    nodes = plate_nodes() + ["xbank.gate2"]
    bands = [f"vband{bit} band{bit} 0 {vctl if code >> bit & 1 else 0}" for bit in (2, 1, 0)]
    period = 1 / FREQ
    return "\n".join([
        f"band_bank swing, code {code}, {corner_name}",
        kitsim.header(corner_name),
        include_line(),
        f"vtp tp 0 sin({vdd} {SWING_V} {FREQ:g})",
        f"vtn tn 0 sin({vdd} {-SWING_V} {FREQ:g})",
        f"vctl vctl 0 {vctl}",
        *bands,
        *bank_transient(nodes, f".tran 0.05p {20 * period:.4g}", data_name),
    ])


def settle_deck(corner_name, code, data_name):
    """Supplies and band pins ramp together in RAMP_S, band pins through 1 kohm."""
    vdd, vctl = corner_levels(corner_name)
    nodes = [f"xbank.{cell}.platep" for cell in ("xcell0", "xcell1a", "xcell2a")]
    ramp = f"{RAMP_S:g}"
    bands = []
    for bit in (2, 1, 0):
        level = vctl if code >> bit & 1 else 0
        bands += [f"vpin{bit} pin{bit} 0 pwl(0 0 {ramp} {level})", f"rpin{bit} pin{bit} band{bit} 1k"]
    return "\n".join([
        f"band_bank settling, code {code}, {corner_name}",
        kitsim.header(corner_name),
        include_line(),
        f"vtp tp 0 pwl(0 0 {ramp} {vdd})",
        f"vtn tn 0 pwl(0 0 {ramp} {vdd})",
        f"vctl vctl 0 pwl(0 0 {ramp} {vctl})",
        *bands,
        *bank_transient(nodes, ".tran 0.5p 2n", data_name),
    ])


# runs

def run_bits(corner_name):
    table = {}
    for bit in BITS:
        folder = BUILD / "bank" / f"{corner_name}_bit{bit}"
        log = kitsim.run(bit_deck(corner_name, bit), folder)
        table[bit] = side_table(log, [0, 1])
    return table


def run_codes(corner_name, schematic=None, label="codes"):
    log = kitsim.run(code_deck(corner_name, schematic), BUILD / "bank" / f"{corner_name}_{label}")
    return side_table(log, list(range(8)))


def run_unit(corner_name):
    """Ron, C and Q of one unit, in the RF form as drawn and in the quasi-static form."""
    text = SCHEMATIC.read_text()
    forms = {}
    for form, variant in (("rf", text), ("quasi_static", quasi_static(text))):
        folder = BUILD / "bank" / f"{corner_name}_unit_{form}"
        folder.mkdir(parents=True, exist_ok=True)
        schematic = folder / "band_bank.sp"
        schematic.write_text(variant)
        table = side_table(kitsim.run(bit_deck(corner_name, 0, schematic), folder), [0, 1])
        log = kitsim.run(ron_deck(corner_name, variant), folder, name="ron")
        ron = on_resistance(*results(log, "switch", 2)[0])
        forms[form] = (ron, *table[1], *table[0])
    return forms


def run_current(corner_name):
    log = kitsim.run(current_deck(corner_name), BUILD / "bank" / f"{corner_name}_current")
    rows = {int(code): value * 1e6 for code, value in results(log, "ictl", 2)}
    if sorted(rows) != list(range(8)):
        raise MeasureError("vctl current missing for some codes")
    return rows


def run_swing(corner_name):
    """Ripple of the bit 2 plates with the bank on, and the lowest plate at codes 7 and 0."""
    figures = {}
    start = 10 / FREQ
    for code in (7, 0):
        folder = BUILD / "bank" / f"{corner_name}_swing{code}"
        kitsim.run(swing_deck(corner_name, code, "swing.txt"), folder)
        data = read_named(folder / "swing.txt")
        time = data.get("time")
        if time is None:
            raise MeasureError(f"{folder}/swing.txt has no time column")
        plates = []
        for node in plate_nodes():
            key = f"v({node})"
            if key not in data:
                raise MeasureError(f"{folder}/swing.txt has no column {key}")
            plates.append(data[key])
        figures[f"lowest_plate_{code}"] = float(min(wave[time >= start].min() for wave in plates))
        if code == 7:
            bit2 = [data[f"v(xbank.{cell}.{side})"] for cell in CELLS[2] for side in ("platep", "platen")]
            figures["ripple_mv"] = 1e3 * max(ripple(time, wave, start) for wave in bit2)
            gate = data["v(xbank.gate2)"]
            figures["gate_drain_v"] = float(max(np.max((gate - wave)[time >= start]) for wave in bit2))
    return figures


def run_settle(corner_name, code=5):
    """Settling after the ramp (ps) and the lowest plate through it (V)."""
    folder = BUILD / "bank" / f"{corner_name}_settle"
    kitsim.run(settle_deck(corner_name, code, "settle.txt"), folder)
    data = read_named(folder / "settle.txt")
    time = data["time"]
    worst = 0.0
    lowest = math.inf
    for cell in ("xcell0", "xcell1a", "xcell2a"):
        key = f"v(xbank.{cell}.platep)"
        if key not in data:
            raise MeasureError(f"{folder}/settle.txt has no column {key}")
        worst = max(worst, settle_time(time, data[key], SETTLE_TOLERANCE_V, RAMP_S))
        lowest = min(lowest, float(data[key].min()))
    return worst * 1e12, lowest


# report

def report(unit, bits, codes, swing, settle, current):
    lines = [
        "# band_bank block run",
        "",
        "A unit of the bank is a 2.94 um cap_cmim on each side with a 27 um switch (six 4.5 um fingers) between the bottom plates and a clamp from each plate to ground. "
        "A clear bit holds its plates at the bias level of its driver (about 0.7 V) through 7.8 kohm, and a set bit pulls them to ground.",
        "",
        "## Layout",
        "",
        "The seven units sit in rows 3.98 um apart under the tank rails, which run along y on TopMetal1, tp left of the axis and tn right, each 8 um wide with a gap of 1.64 um (the TopMetal1 spacing rule). "
        "Each switch is drawn as two mirrored rfnmos halves of three fingers, one each side of the axis, and neighbouring rows share the halves' guard rings. "
        "The caps alternate between an inner and an outer column under each rail, because a cap with its Metal5 is taller than the row pitch. "
        "Each plate crosses the axis once on Metal4, and the switch strips stay on Metal1. "
        "The clamps and bias resistors sit beside the halves in each row, and the drivers and tracks are to the left of the rows, so nothing of the bank is below the units.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| cell, x by y | {CELL_SIZE[0]:.2f} by {CELL_SIZE[1]:.2f} um |",
        f"| rows carrying tp and tn, along y | {ROWS_HEIGHT:.2f} um |",
        "| tp pin, TopMetal1, centre | x = -4.82 um, top edge |",
        "| tn pin, TopMetal1, centre | x = 4.82 um, top edge |",
        "| band0 to band2, vctl, gnd pins | Metal3, bottom edge, left of the rows |",
        "",
        f"The figures below are written by `{COMMAND}`. They come from the schematic (circuits/band_bank.sp), which has no wire loads now that the bank is drawn, "
        "except the column of extracted codes, which comes from the netlist that `signoff extract signoff/band_bank.toml` writes.",
        "Each side is driven at 77 GHz against the other, with tp and tn at the corner's vdd, and C = Im(Y)/omega and Q = Im(Y)/Re(Y) are taken from the admittance of one side to the differential virtual ground.",
        "",
        "## Unit",
        "",
        f"One unit (bit 0 with its driver), in the kit's RF form as drawn and, for comparison, in the quasi-static form. Ron is Re(1/Y) of the switch alone, on at vctl and driven drain against source at 77 GHz. "
        f"The plan asks about {UNIT_ON_FF:.0f} fF on and {UNIT_OFF_FF} fF off a side at tt, a ratio of about {UNIT_RATIO}, and Q on of at least {Q_MIN:.0f} at ss_hot.",
        "",
        "| Corner | Form | Ron (ohm) | C on (fF) | C off (fF) | Ratio | Q on | Q off | C on | Ratio | Q on |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner_name in ("tt", "ss_hot"):
        for form, words in (("rf", "RF"), ("quasi_static", "quasi-static")):
            ron, c_on, q_on, c_off, q_off = unit[corner_name][form]
            ratio = c_on / c_off
            on_ok = ratio_ok = q_ok = ""
            if form == "rf" and corner_name == "tt":
                on_ok = verdict(abs(c_on - UNIT_ON_FF) <= BUDGET_TOLERANCE * UNIT_ON_FF)
                ratio_ok = verdict(ratio >= (1 - BUDGET_TOLERANCE) * UNIT_RATIO)
            if form == "rf" and corner_name == "ss_hot":
                q_ok = verdict(q_on >= Q_MIN)
            lines.append(f"| {corner_name} | {words} | {ron:.1f} | {c_on:.2f} | {c_off:.2f} | {ratio:.2f} | {q_on:.1f} | {q_off:.1f} | {on_ok} | {ratio_ok} | {q_ok} |")
    lines += [
        "",
        "## Bits",
        "",
        "Each bit is simulated alone with its own driver, in the RF form.",
        "",
        "| Bit | Units | Corner | C on (fF) | C off (fF) | Step (fF) | Q on | Q off |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner_name in ("tt", "ss_hot"):
        for bit, units in BITS.items():
            c_off, q_off = bits[corner_name][bit][0]
            c_on, q_on = bits[corner_name][bit][1]
            lines.append(f"| {bit} | {units} | {corner_name} | {c_on:.2f} | {c_off:.2f} | {c_on - c_off:.2f} | {q_on:.1f} | {q_off:.1f} |")
    lines += [
        "",
        "## Codes",
        "",
        "The whole bank per band code, C per side and its Q. The model and the tank budget take these figures. "
        "The extracted column adds the wiring of the drawn bank.",
        "",
        "| Code | C tt (fF) | Q tt | C ss_hot (fF) | Q ss_hot | C tt extracted (fF) | Q tt extracted |",
        "|---|---|---|---|---|---|---|",
    ]
    for code in range(8):
        c_tt, q_tt = codes["tt"][code]
        c_ss, q_ss = codes["ss_hot"][code]
        c_ex, q_ex = codes["extracted"][code]
        lines.append(f"| {code} | {c_tt:.2f} | {q_tt:.1f} | {c_ss:.2f} | {q_ss:.1f} | {c_ex:.2f} | {q_ex:.1f} |")
    lines += [
        "",
        "## Supply current",
        "",
        "A clear bit draws from vctl only the current that flows through both followers of its bias node, so the current is largest at code 0. "
        f"The power budget allows {DIVIDER_ALLOWANCE_UA / 1e3:.1f} mA for every bias divider of the core together (0.3 mA with iref, less the 0.2 mA of iref).",
        "",
        "| Corner | Code 0 (uA) | Code 7 (uA) | Allowance (uA) | |",
        "|---|---|---|---|---|",
    ]
    for corner_name, rows in current.items():
        lines.append(
            f"| {corner_name} | {rows[0]:.1f} | {rows[7]:.2f} | {DIVIDER_ALLOWANCE_UA:.0f} | "
            f"{verdict(rows[0] <= DIVIDER_ALLOWANCE_UA)} |"
        )
    lines += [
        "",
        "## Switch voltages",
        "",
        f"The tank swings {SWING_V} V peak a side at 77 GHz for 20 cycles, and the last 10 are measured. Ripple is the largest deviation of a bit 2 plate (the drain of the largest switch) from its mean with every bit set. "
        "The oxide row of the drawn bank (bank_swing, every code and corner, through the ramp) is the sign-off figure, and these rows only explain it.",
        "",
        "| Figure | Corner | Value | Limit | |",
        "|---|---|---|---|---|",
        f"| on-state drain ripple, bit 2 | ff_cold | {swing['ripple_mv']:.1f} mV | under {RIPPLE_MAX_MV:.0f} mV | {verdict(swing['ripple_mv'] < RIPPLE_MAX_MV)} |",
        f"| gate to drain, bit 2 on | ff_cold | {swing['gate_drain_v']:.3f} V | 1.32 V | {verdict(swing['gate_drain_v'] <= 1.32)} |",
        f"| lowest plate, code 7 | ff_cold | {swing['lowest_plate_7']:.3f} V | above {PLATE_FLOOR_V} V | {verdict(swing['lowest_plate_7'] > PLATE_FLOOR_V)} |",
        f"| lowest plate, code 0 | ff_cold | {swing['lowest_plate_0']:.3f} V | above {PLATE_FLOOR_V} V | {verdict(swing['lowest_plate_0'] > PLATE_FLOOR_V)} |",
        "",
        "## Plate settling",
        "",
        f"vcc (at tp and tn), vctl and the band pins (through 1 kohm) ramp together in {RAMP_S*1e12:.0f} ps at code 5, so both plate states are present. "
        f"The time is counted from the end of the ramp until the last plate stays within {SETTLE_TOLERANCE_V*1e3:.0f} mV of its final value. The lowest plate is taken over the whole run.",
        "",
        "| Corner | Settling (ps) | Target (ps) | | Lowest plate (V) | Limit (V) | |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner_name, (value, lowest) in settle.items():
        lines.append(
            f"| {corner_name} | {value:.0f} | {SETTLE_MAX_PS:.0f} | {verdict(value <= SETTLE_MAX_PS)} | "
            f"{lowest:.3f} | above {PLATE_FLOOR_V} | {verdict(lowest > PLATE_FLOOR_V)} |"
        )
    lines.append("")
    return "\n".join(lines)


def main():
    unit = {corner_name: run_unit(corner_name) for corner_name in ("tt", "ss_hot")}
    bits = {corner_name: run_bits(corner_name) for corner_name in ("tt", "ss_hot")}
    codes = {corner_name: run_codes(corner_name) for corner_name in ("tt", "ss_hot")}
    if not EXTRACTED.is_file():
        raise MeasureError(f"no {EXTRACTED.relative_to(ROOT)}; run signoff extract signoff/band_bank.toml first")
    codes["extracted"] = run_codes("tt", EXTRACTED, "codes_extracted")
    swing = run_swing("ff_cold")
    settle = {corner_name: run_settle(corner_name) for corner_name in ("tt", "ss_cold")}
    current = {corner_name: run_current(corner_name) for corner_name in ("tt", "ff_cold")}
    text = report(unit, bits, codes, swing, settle, current)
    target = ROOT / "doc" / "blocks" / "bank.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text)
    misses = text.count("**miss**")
    print(f"wrote {target.relative_to(ROOT)}, {misses} misses")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, kitsim.SimError) as error:
        print(f"bank_run: {error}", file=sys.stderr)
        sys.exit(1)
