#!/usr/bin/env python3
"""Block run of varactor_pair: C and Q at 77 GHz over the tune range, the chosen device against its rivals."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks.bank_run import BUILD, MeasureError, ac_deck, side_table  # noqa: E402
from tools import kitsim  # noqa: E402

COMMAND = "python3 blocks/varactor_run.py"
CIRCUIT = ROOT / "circuits" / "varactor_pair.sp"
TABLE = ROOT / "doc" / "blocks" / "varactor.md"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STEPS = range(2, 11)
VTUNE = {step: step / 10 for step in STEPS}

# vbias as the tail DAC sets it at tt, and where the svaricap's window sits best
VBIAS_V = 0.09
SVARICAP_VBIAS_V = 0.35
SVARICAP_CELL = "sg13_hv_svaricap l=0.3u w=9.74u Nx=4"

# The first cut's pair: accumulation-mode sg13_lv_pmos of 1 um fingers, gates
# at 0.96 vctl through 2 kohm, coupled by 9.6 um cap_cmim.
FIRST_CUT = """.subckt varactor_pair tp tn vtune vbias vcc vctl gnd
xcouplep tp gatep cap_cmim w=9.6u l=9.6u
xcouplen tn gaten cap_cmim w=9.6u l=9.6u
xvarp vtune gatep vtune vtune sg13_lv_pmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xvarn vtune gaten vtune vtune sg13_lv_pmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xbiasp vbias gatep gnd rppd w=0.5u l=3.6u
xbiasn vbias gaten gnd rppd w=0.5u l=3.6u
.ends varactor_pair
"""
FIRST_CUT_GATE = 0.96


# variants

def quasi_static(text):
    return text.replace(" rfmode=1", "")


def rf_mode(text):
    return re.sub(r"(sg13_lv_pmos [^\n]*)", r"\1 rfmode=1", text)


def svaricap(text):
    """The chosen network with its pmos cells replaced by one svaricap across both gates."""
    lines = [line for line in text.splitlines() if not re.match(r"xvar[pn]\d+ ", line)]
    if len(lines) == len(text.splitlines()):
        raise MeasureError(f"no varactor cells found in {CIRCUIT}")
    at = next(index for index, line in enumerate(lines) if line.startswith("xcouplen"))
    lines.insert(at + 1, f"xsvaricap gatep vtune gaten gnd {SVARICAP_CELL}")
    return "\n".join(lines) + "\n"


def variants():
    chosen = CIRCUIT.read_text()
    if " rfmode=1" not in chosen:
        raise MeasureError(f"{CIRCUIT} has no device in the kit's RF form")
    return {
        "pmos inversion, RF form (chosen)": (chosen, VBIAS_V),
        "pmos inversion, quasi-static": (quasi_static(chosen), VBIAS_V),
        "svaricap, Nx=4": (svaricap(chosen), SVARICAP_VBIAS_V),
        "first cut, RF form": (rf_mode(FIRST_CUT), None),
        "first cut, quasi-static": (FIRST_CUT, None),
    }


def gate_level(corner_name, vbias):
    if vbias is not None:
        return vbias
    return FIRST_CUT_GATE * float(kitsim.corners()[corner_name]["params"]["vctl"])


def supplies(corner_name):
    """vcc and vctl held, so the start-up sinks stay off."""
    corner = kitsim.corners()[corner_name]
    return [f"vcc vcc 0 {corner['vdd']}", f"vctl vctl 0 {corner['params']['vctl']}"]


def cv_deck(corner_name, path, vbias):
    body = "\n".join([
        f".include {path}",
        "vtune vtune 0 0.6",
        f"vbias vbias 0 {gate_level(corner_name, vbias)}",
        *supplies(corner_name),
        "xvar tp tn vtune vbias vcc vctl 0 varactor_pair",
    ])
    cases = [(step, [f"alter vtune dc = {VTUNE[step]}"]) for step in STEPS]
    return ac_deck(corner_name, f"varactor_pair C-V, {corner_name}", body, cases)


def transient_deck(corner_name, path, vbias):
    """20 ps of the pair driven at 77 GHz, to see whether the model runs in a transient here."""
    vdd = float(kitsim.corners()[corner_name]["vdd"])
    return "\n".join([
        f"varactor_pair transient, {corner_name}",
        kitsim.header(corner_name),
        f".include {path}",
        f"vtp tp 0 dc {vdd} sin({vdd} 0.3 77g)",
        f"vtn tn 0 dc {vdd} sin({vdd} -0.3 77g)",
        "vtune vtune 0 0.6",
        f"vbias vbias 0 {gate_level(corner_name, vbias)}",
        *supplies(corner_name),
        "xvar tp tn vtune vbias vcc vctl 0 varactor_pair",
        ".options reltol=1e-3 method=gear",
        ".control", "tran 0.1p 20p", ".endc", ".end", "",
    ])


# figures

def analyse(log):
    """C (fF), Q and the two halves of the tune range from one C-V log."""
    table = side_table(log, list(STEPS))
    capacitance = {step: table[step][0] for step in STEPS}
    lower = abs(capacitance[6] - capacitance[2])
    upper = abs(capacitance[10] - capacitance[6])
    return {
        "c": capacitance,
        "q_min": min(table[step][1] for step in STEPS),
        "lower": lower,
        "upper": upper,
        "weaker": min(lower, upper),
        "ratio": max(capacitance.values()) / min(capacitance.values()),
        "sense": "falls" if capacitance[10] > capacitance[2] else "rises",
    }


def run_variant(name, text, vbias):
    folder = BUILD / "varactor" / re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "varactor_pair.sp"
    path.write_text(text)
    rows = {}
    for corner in CORNERS:
        log = kitsim.run(cv_deck(corner, path, vbias), folder / corner, name="cv")
        figures = analyse(log)
        try:
            kitsim.run(transient_deck(corner, path, vbias), folder / corner, name="transient")
            figures["transient"] = "runs"
        except kitsim.SimError as error:
            log = (folder / corner / "transient.log").read_text(errors="replace")
            reason = [line for line in log.splitlines() if "too small" in line] or [str(error)]
            figures["transient"] = "fails: " + reason[0].replace("doAnalyses: ", "").strip()[:110]
        rows[corner] = figures
    return rows


def report(results):
    lines = [
        "# Varactor pair",
        "",
        f"Generated by `{COMMAND}` (`make blocks`) from the schematic. Each row is an AC run at",
        "77 GHz of the pair alone, driven differentially from tp and tn, with C and Q a side to",
        "the virtual ground. The halves are C(0.6 V) - C(0.2 V) and C(1.0 V) - C(0.6 V), and the",
        "weaker one sets how large a bank step a band can cover. The transient column says",
        "whether 20 ps of the pair at 77 GHz run in ngspice at that corner.",
        "",
        "| Variant | Corner | C at 0.2 V (fF) | at 0.6 V | at 1.0 V | Ratio | Weaker half (fF) | Q min | Frequency with vtune | Transient |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, rows in results.items():
        for corner, figures in rows.items():
            c = figures["c"]
            lines.append(
                f"| {name} | {corner} | {c[2]:.1f} | {c[6]:.1f} | {c[10]:.1f} | {figures['ratio']:.3f} "
                f"| {figures['weaker']:.2f} | {figures['q_min']:.1f} | {figures['sense']} | {figures['transient']} |")
    lines.append("")
    return "\n".join(lines)


def main():
    try:
        results = {name: run_variant(name, text, vbias) for name, (text, vbias) in variants().items()}
    except (kitsim.SimError, MeasureError) as error:
        print(f"varactor_run: {error}", file=sys.stderr)
        return 1
    text = report(results)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
