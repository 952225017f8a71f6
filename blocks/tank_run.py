#!/usr/bin/env python3
"""Tank budget: each block's C and Q a side at 77 GHz, the pair against swing, and the share conditions."""

import argparse
import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from blocks.bank_run import FREQ, OMEGA, MeasureError, ac_deck, side_table  # noqa: E402
from tankline.design import TankBus, TankLine  # noqa: E402
from tools import kitsim  # noqa: E402
import vcomeas  # noqa: E402
from model import ModelError, phasor  # noqa: E402

COMMAND = "python3 blocks/tank_run.py"
TABLE = ROOT / "doc" / "blocks" / "tank.md"
BUILD = ROOT / "build" / "tank"
CORNERS = ("tt", "ss_hot")
DRAWN = ("band_bank", "varactor_pair", "vco_pair", "tail_dac")
VBIAS_V = 0.09
TUNES_V = (0.2, 0.6, 1.0)

# pair drive: differential amplitudes (V) at 77 GHz, tail code 2 from the tail DAC
SWINGS_V = (0.05, 0.2, 0.4, 0.6, 0.8)
SETTLE_CYCLES = 12
MEASURED_CYCLES = 12
DRIVE_STEP_S = 0.2e-12

# range and start-up targets
COVERAGE_HZ = (77e9, 82e9)
EDGE_MARGIN_HZ = 0.5e9
STARTUP_MARGIN = 1.25
OVERLAP_STEPS = 3.0
WEAK_HALF_STEPS = 1.5
# The running oscillator spreads further than the small-signal tank, because the
# pair's capacitance follows the swing, so the range takes the largest edge shifts
# of the spread run (make spread, schematic, doc/blocks/spread.md).
SPREAD_DOWN = 0.0551
SPREAD_UP = 0.0364


# netlists

def netlists(view, folder):
    """Subcircuit files of every block: extracted for the drawn ones, or the schematics."""
    files = {"vco_buffer": ROOT / "circuits" / "vco_buffer.sp", "stubs": ROOT / "build" / "buffer_stubs.sp"}
    for block in DRAWN:
        if view == "schematic":
            files[block] = ROOT / "circuits" / f"{block}.sp"
            continue
        target = pathlib.Path(folder) / "extracted"
        done = subprocess.run(["signoff", "extract", f"signoff/{block}.toml", "--to", str(target)],
                              cwd=ROOT, capture_output=True, text=True)
        netlist = target / f"{block}.spice"
        if done.returncode != 0 or not netlist.is_file():
            raise MeasureError(f"signoff extract of {block} failed: {(done.stdout + done.stderr).strip()[-300:]}")
        files[block] = netlist
    if not files["stubs"].is_file():
        raise MeasureError("no build/buffer_stubs.sp; run make first")
    return files


def includes(files):
    return "\n".join(f".include {path}" for path in files.values())


# AC runs of the passive blocks

def block_cases(corner_name):
    levels = kitsim.corners()[corner_name]
    vctl, vbuf = levels["params"]["vctl"], levels["params"]["vbuf"]
    return {
        "band_bank": (
            [f"vctl vctl 0 {vctl}", "vband band 0 0", "xblock tp tn band band band vctl 0 band_bank"],
            [(0, ["alter vband dc = 0"]), (7, [f"alter vband dc = {vctl}"])],
        ),
        "varactor_pair": (
            ["vtune vtune 0 0.6", f"vbias vbias 0 {VBIAS_V}", f"vcc vcc 0 {levels['vdd']}", f"vctl vctl 0 {vctl}",
             "xblock tp tn vtune vbias vcc vctl 0 varactor_pair"],
            [(round(10 * tune), [f"alter vtune dc = {tune}"]) for tune in TUNES_V],
        ),
        "vco_buffer": (
            [f"vbuf vccbuf 0 {vbuf}", "iref 0 iref 200u", "xqref iref iref eref 0 npn13G2 Nx=1",
             "xrref eref 0 0 rppd w=2u l=4.36u", "xblock tp tn outp outn iref vccbuf 0 vco_buffer",
             "rp outp 0 50", "rn outn 0 50"],
            [(0, [])],
        ),
    }


def run_passive(corner_name, block, files, folder):
    lines, cases = block_cases(corner_name)[block]
    deck = ac_deck(corner_name, f"* {block} admittance, {corner_name}", includes(files) + "\n" + "\n".join(lines), cases)
    log = kitsim.run(deck, pathlib.Path(folder) / corner_name / block, name="ac")
    table = side_table(log, [label for label, _ in cases])
    return {label: (capacitance * 1e-15, quality) for label, (capacitance, quality) in table.items()}


# the pair under a large sine

def pair_deck(corner_name, files):
    levels = kitsim.corners()[corner_name]
    vctl = levels["params"]["vctl"]
    stop = (SETTLE_CYCLES + MEASURED_CYCLES) / FREQ
    lines = [
        f"* vco_pair under a differential sine at {FREQ / 1e9:g} GHz, {corner_name}",
        kitsim.header(corner_name),
        includes(files),
        ".param amplitude=0.05",
        f"vcc vcc 0 {{vdd}}",
        f"vctl vctl 0 {vctl}",
        "iref 0 iref 200u",
        "rref iref 0 100k",
        "vtail1 tail1 0 {vctl}",
        "vtail0 tail0 0 0",
        "xdac dactail vbias iref tail1 tail0 vcc vctl 0 tail_dac",
        "vsense tail dactail 0",
        f"vcp cp 0 dc {{vdd}} sin({{vdd}} {{amplitude/2}} {FREQ:g} 0 0 0)",
        f"vcn cn 0 dc {{vdd}} sin({{vdd}} {{amplitude/2}} {FREQ:g} 0 0 180)",
        "xpair cp cn tail 0 vco_pair",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(vcp) i(vcn) i(vsense)",
    ]
    for index, swing in enumerate(SWINGS_V):
        lines += [
            f"alterparam amplitude = {swing}",
            "reset",
            f"tran {DRIVE_STEP_S:.3g} {stop:.6g} 0 {DRIVE_STEP_S:.3g}",
            f"wrdata pair_a{index}.dat i(vcp) i(vcn) i(vsense)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pair_point(path, swing, frequency=FREQ):
    """C (F), G (S) a side and the tail current (A) of one pair run.

    The side's drive is (swing/2) cos(w t) about vdd, and its admittance is the
    phasor of the current into the pair over that of the drive.
    """
    data = vcomeas.read_wrdata(path, columns=4)
    time = data[:, 0]
    start, stop = SETTLE_CYCLES / frequency, (SETTLE_CYCLES + MEASURED_CYCLES) / frequency
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    drive = -1j * swing / 2
    sides = [phasor(time, -data[:, column], frequency, start, stop) / (drive * sign)
             for column, sign in ((1, 1), (2, -1))]
    admittance = 0.5 * (sides[0] + sides[1])
    if abs(sides[0] - sides[1]) > 0.05 * abs(admittance):
        raise MeasureError(f"{path}: the two sides differ ({sides[0]:.4g} and {sides[1]:.4g} S)")
    tail = float(np.mean(data[time >= start, 3]))
    return admittance.imag / (2 * math.pi * frequency), admittance.real, tail


def run_pair(corner_name, files, folder):
    run_folder = pathlib.Path(folder) / corner_name / "vco_pair"
    kitsim.run(pair_deck(corner_name, files), run_folder, name="swing")
    return [(swing, *pair_point(run_folder / f"pair_a{index}.dat", swing)) for index, swing in enumerate(SWINGS_V)]


# budget arithmetic

def settled_swing(pair_rows, loss_siemens):
    """Differential swing at which the pair's negative conductance falls to the tank's loss.

    Linear in swing between the driven points. None when the pair can't make up
    the loss at the smallest swing (no start-up); the largest driven swing when
    it still has more to give there.
    """
    if loss_siemens <= 0:
        raise MeasureError(f"the tank's loss must be positive, got {loss_siemens:g} S")
    excess = [(-conductance - loss_siemens, swing, capacitance) for swing, capacitance, conductance, *_ in pair_rows]
    if excess[0][0] <= 0:
        return None
    for (high, swing_low, c_low), (low, swing_high, c_high) in zip(excess, excess[1:]):
        if low <= 0:
            share = high / (high - low)
            return swing_low + share * (swing_high - swing_low), c_low + share * (c_high - c_low)
    return excess[-1][1], excess[-1][2]


def loss_of(parts):
    """Conductance a side (S) of parts given as (C in F, Q) at 77 GHz."""
    return sum(OMEGA * capacitance / quality for capacitance, quality in parts)


def line_figures(bus=None, line=None):
    """Leq of the line and of the rails to the farthest tap (differential, H), and the rails' C a side (F)."""
    bus = bus or TankBus()
    line = line or TankLine()
    ladders = bus.ladders()
    rails_l = sum(ladder.sections * ladder.inductance for _, ladder in ladders)
    # shunt C of a balanced ladder lies between the strips, so a side sees twice it
    rails_c = 2 * sum(ladder.sections * ladder.capacitance for _, ladder in ladders)
    return float(line.leq(FREQ)), rails_l, rails_c


def rail_sections(bus=None):
    """Each rail segment's series L and shunt C a side (H, F), with the tap at its far end."""
    bus = bus or TankBus()
    return [(tap, ladder.sections * ladder.inductance / 2, 2 * ladder.sections * ladder.capacitance)
            for tap, ladder in bus.ladders()]


def resonance(line_l, sections, taps, low=20e9, high=200e9):
    """Resonance of the half circuit: the line's L a side at the open end, then the rails past each tap.

    sections: (tap, L, C) a side from the line's end outwards; taps: C a side at
    each tap. Half of a segment's own C sits at each of its ends.
    """
    def susceptance(frequency):
        omega = 2 * math.pi * frequency
        admittance = 0j
        for tap, inductance, capacitance in reversed(sections):
            admittance += 1j * omega * (taps[tap] + capacitance / 2)
            admittance = 1 / (1 / admittance + 1j * omega * inductance) + 1j * omega * capacitance / 2
        return (admittance + 1 / (1j * omega * line_l)).imag

    if line_l <= 0 or any(value <= 0 for value in taps.values()):
        raise MeasureError("the line's L and every tap's C must be positive")
    # the first zero upwards, because the rails' own resonances fold the curve further up
    grid = np.linspace(low, high, 361)
    signs = [susceptance(frequency) > 0 for frequency in grid]
    if signs[0]:
        raise MeasureError(f"the tank is capacitive already at {low / 1e9:g} GHz")
    if not any(signs):
        raise MeasureError(f"no resonance between {low / 1e9:g} and {high / 1e9:g} GHz")
    index = signs.index(True)
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ratio_needed(spread_down, spread_up, band=COVERAGE_HZ, margin=EDGE_MARGIN_HZ):
    """Capacitance ratio that the tank must tune over at tt so that both ends hold at the corners."""
    if not 0 <= spread_down < 1 or spread_up < 0:
        raise MeasureError(f"spreads out of range: down {spread_down}, up {spread_up}")
    top = (band[1] + margin) / (1 - spread_down)
    bottom = (band[0] - margin) / (1 + spread_up)
    return (top / bottom) ** 2


def shares(ratio, bank_ratio, varactor_ratio, pair_share, fixed_share):
    """Shares of the smallest capacitance that the range, the overlap and start-up ask of each part."""
    if bank_ratio <= 1 or varactor_ratio <= 1:
        raise MeasureError("a bank or varactor ratio of 1 or less tunes nothing")
    bank_step = (ratio - 1) / (1 + OVERLAP_STEPS / 7)
    varactor_step = ratio - 1 - bank_step
    parts = {
        "pair": pair_share,
        "bank off": bank_step / (bank_ratio - 1),
        "varactor": varactor_step / (varactor_ratio - 1),
        "buffer, rails, wiring": fixed_share,
    }
    return parts, sum(parts.values())


def weakest_half(varactor):
    """Smaller of the two halves of the varactor's swing in C over the tune range (F)."""
    low, middle, high = (varactor[round(10 * tune)][0] for tune in TUNES_V)
    return min(abs(middle - low), abs(high - middle))


def corner_budget(blocks, pair_rows, rails_c, line_l, sections):
    """Totals, tuning, overlap and start-up of one corner from its block runs."""
    bank, varactor, buffer = blocks["band_bank"], blocks["varactor_pair"], blocks["vco_buffer"][0]
    line_q = TankLine().qeq(FREQ)

    def tank(code, tune):
        rest_c = bank[code][0] + varactor[round(10 * tune)][0] + buffer[0] + rails_c
        small_c, small_g = pair_rows[0][1], -pair_rows[0][2]
        # the line and the rails hold as much energy as the capacitance, at the line's Q
        inductor = (rest_c + small_c, line_q)
        loss = loss_of([bank[code], varactor[round(10 * tune)], buffer, inductor])
        settled = settled_swing(pair_rows, loss)
        pair_c = settled[1] if settled else pair_rows[0][1]
        total = rest_c + pair_c
        taps = {"bank": bank[code][0], "pair": pair_c, "varactor": varactor[round(10 * tune)][0], "buffer": buffer[0]}
        frequency = resonance(line_l / 2, sections, taps)
        return {
            "total": total,
            "pair": pair_c,
            "swing": settled[0] if settled else None,
            "q_rest": OMEGA * (rest_c + small_c) / loss,
            "q_pair": OMEGA * small_c / small_g,
            "margin": small_g / loss,
            "frequency": frequency,
            "leq": 2 / ((2 * math.pi * frequency) ** 2 * total),
        }

    smallest, largest = tank(0, TUNES_V[0]), tank(7, TUNES_V[-1])
    step = (bank[7][0] - bank[0][0]) / 7
    return {
        "smallest": smallest,
        "largest": largest,
        "ratio": (smallest["frequency"] / largest["frequency"]) ** 2,
        "bank_ratio": bank[7][0] / bank[0][0],
        "varactor_ratio": varactor[round(10 * TUNES_V[-1])][0] / varactor[round(10 * TUNES_V[0])][0],
        "steps_total": abs(varactor[10][0] - varactor[2][0]) / step,
        "steps_weak": weakest_half(varactor) / step,
        "fixed": buffer[0] + rails_c,
    }


# report

def fmt_ff(value):
    return f"{value * 1e15:.1f}"


def report(view, figures, rails, budgets):
    line_l, rails_l, rails_c = rails
    tt, hot = budgets["tt"], budgets["ss_hot"]
    tank_spread = 1 - hot["smallest"]["frequency"] / tt["smallest"]["frequency"]
    needed = ratio_needed(SPREAD_DOWN, SPREAD_UP)
    pair_share = STARTUP_MARGIN * hot["largest"]["q_pair"] / hot["largest"]["q_rest"]
    fixed_share = tt["fixed"] / tt["smallest"]["total"]
    cases = [
        ("measured spread", needed, tt["bank_ratio"], tt["varactor_ratio"]),
        ("spread within 3 %", ratio_needed(0.03, 0.03), tt["bank_ratio"], tt["varactor_ratio"]),
        ("measured spread, bank ratio 2.2", needed, 2.2, tt["varactor_ratio"]),
        ("measured spread, bank ratio 2.2, varactor ratio 1.45", needed, 2.2, 1.45),
        ("spread within 3 %, bank ratio 2.2", ratio_needed(0.03, 0.03), 2.2, tt["varactor_ratio"]),
    ]
    view_words = "extracted layouts of the four drawn blocks" if view == "extracted" else "schematics"
    lines = [
        "# Tank budget",
        "",
        f"Generated by `{COMMAND}` (`make blocks`) on the {view_words}, with the buffer, the line and",
        "the rails as schematic. Every figure is a side's admittance at 77 GHz with tp and tn driven in",
        f"antiphase about vcc. The varactor sees vbias at {VBIAS_V * 1e3:.0f} mV, the buffer drives its 50 ohm loads,",
        "and the pair runs on the tail DAC at code 2 under a sine of each differential swing, its",
        "capacitance and conductance taken from the fundamental of its current.",
        "",
        "## Blocks",
        "",
        "| Block | Case | Corner | C a side (fF) | Q |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for block, table in figures[corner]["blocks"].items():
            for label, (capacitance, quality) in table.items():
                case = {"band_bank": f"code {label}", "varactor_pair": f"vtune {label / 10:.1f} V"}.get(block, "")
                lines.append(f"| {block} | {case} | {corner} | {fmt_ff(capacitance)} | {quality:.1f} |")
    lines += [
        f"| rails | {sum(length for _, length in TankBus().segments) * 1e6:.1f} um | all | {fmt_ff(rails_c)} | |",
        "",
        "## Pair against swing",
        "",
        "| Corner | Swing, differential (V) | C a side (fF) | G a side (mS) | Q_pair | Tail (mA) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for swing, capacitance, conductance, tail in figures[corner]["pair"]:
            quality = OMEGA * capacitance / -conductance if conductance < 0 else float("inf")
            lines.append(f"| {corner} | {swing:.2f} | {fmt_ff(capacitance)} | {conductance * 1e3:.2f} | "
                         f"{quality:.2f} | {abs(tail) * 1e3:.2f} |")
    lines += [
        "",
        "## Tank",
        "",
        f"The line gives {line_l * 1e12:.1f} pH at 77 GHz and the rails {rails_l * 1e12:.1f} pH from its end to the",
        "farthest tap, both differential. Each block's capacitance sits at its own tap along the rails,",
        "so the resonance comes from that chain, and Leq is the differential inductance that would",
        "resonate the total capacitance there. The line and the rails hold as much energy as the",
        f"capacitance, and their loss is taken at the line's Q of {TankLine().qeq(FREQ):.1f}. The smallest case is",
        "code 0 at 0.2 V and the largest code 7 at 1.0 V, each with the pair at the swing where its",
        "conductance meets the rest of the tank's loss. Q_rest and the start-up margin use the pair's",
        "small-signal capacitance and conductance.",
        "",
        "| Corner | Case | Total C a side (fF) | Pair (fF) | Swing (V) | Q_rest | Q_pair, small signal | Start-up margin | Resonance (GHz) | Leq (pH) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for case in ("smallest", "largest"):
            tank = budgets[corner][case]
            swing = f"{tank['swing']:.2f}" if tank["swing"] is not None else "no start"
            lines.append(f"| {corner} | {case} | {fmt_ff(tank['total'])} | {fmt_ff(tank['pair'])} | {swing} | "
                         f"{tank['q_rest']:.1f} | {tank['q_pair']:.2f} | {tank['margin']:.2f} | "
                         f"{tank['frequency'] / 1e9:.2f} | {tank['leq'] * 1e12:.1f} |")
    lines += [
        "",
        "## Share conditions",
        "",
        f"1. Range. The tank tunes over a ratio of {tt['ratio']:.3f} at tt (the square of its frequency ratio). With the range "
        f"{SPREAD_DOWN * 100:.2f} % lower at ss_hot and {SPREAD_UP * 100:.2f} % higher at ff_cold (spread run), 77 to 82 GHz "
        f"with 0.5 GHz at each end needs {needed:.3f}: {'met' if tt['ratio'] >= needed else 'not met'}. The small-signal "
        f"tank of this run resonates only {tank_spread * 100:.1f} % lower at ss_hot than at tt.",
        f"2. Overlap. The varactor covers {tt['steps_total']:.2f} band steps in all and {tt['steps_weak']:.2f} on its "
        f"weaker half at tt ({hot['steps_total']:.2f} and {hot['steps_weak']:.2f} at ss_hot), against "
        f"{OVERLAP_STEPS:g} and {WEAK_HALF_STEPS:g}: "
        f"{'met' if min(tt['steps_total'], hot['steps_total']) >= OVERLAP_STEPS and min(tt['steps_weak'], hot['steps_weak']) >= WEAK_HALF_STEPS else 'not met'}.",
        f"3. Start-up. At code 7, 1.0 V and ss_hot the pair's small-signal conductance is "
        f"{hot['largest']['margin']:.2f} times the rest of the tank's loss (Q_pair {hot['largest']['q_pair']:.2f}, "
        f"Q_rest {hot['largest']['q_rest']:.1f}), against {STARTUP_MARGIN:g}: "
        f"{'met' if hot['largest']['margin'] >= STARTUP_MARGIN else 'not met'}.",
        "4. Sum. The shares of the smallest capacitance that the range, the overlap and start-up ask for,",
        f"with the bank's ratio of {tt['bank_ratio']:.2f} (code 7 over code 0) and the varactor's {tt['varactor_ratio']:.2f}"
        " (1.0 V over 0.2 V), both at tt:",
        "",
        "| Case | R | Pair | Bank off | Varactor | Buffer, rails, wiring | Sum |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, ratio, bank_ratio, varactor_ratio in cases:
        parts, total = shares(ratio, bank_ratio, varactor_ratio, pair_share, fixed_share)
        verdict = "closes" if total <= 1 else "does not close"
        lines.append(f"| {label} | {ratio:.3f} | {parts['pair']:.2f} | {parts['bank off']:.2f} | "
                     f"{parts['varactor']:.2f} | {parts['buffer, rails, wiring']:.2f} | {total:.2f}, {verdict} |")
    closing = [label for label, ratio, bank_ratio, varactor_ratio in cases
               if shares(ratio, bank_ratio, varactor_ratio, pair_share, fixed_share)[1] <= 1]
    lines += ["", closing_sentence(closing), ""]
    return "\n".join(lines)


def closing_sentence(closing):
    if not closing:
        return "None of the cases closes the sum."
    if len(closing) == 1:
        return f"Only one case closes the sum: {closing[0]}."
    return "The sum closes in these cases: " + "; ".join(closing) + "."


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", choices=("extracted", "schematic"), default="extracted")
    args = parser.parse_args(argv)
    folder = BUILD / args.view
    try:
        files = netlists(args.view, folder)
        rails = line_figures()
        sections = rail_sections()
        figures, budgets = {}, {}
        for corner in CORNERS:
            blocks = {block: run_passive(corner, block, files, folder)
                      for block in ("band_bank", "varactor_pair", "vco_buffer")}
            pair = run_pair(corner, files, folder)
            figures[corner] = {"blocks": blocks, "pair": pair}
            budgets[corner] = corner_budget(blocks, pair, rails[2], rails[0], sections)
    except (kitsim.SimError, MeasureError, ModelError, vcomeas.MeasureError) as error:
        print(f"tank_run: {error}", file=sys.stderr)
        return 1
    text = report(args.view, figures, rails, budgets)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
