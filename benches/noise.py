#!/usr/bin/env python3
"""Phase noise at 10 MHz and its FoM: a Leeson estimate from .noise on the core and its AC tank."""

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tools import kitsim  # noqa: E402
import vcomeas  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

BAND = 3
VTUNE_V = 0.6
TUNE_STEP_V = 0.05
BIAS_NUDGE_A = 5e-6
OFFSET_HZ = 10e6
SWEEP_HZ = (50e9, 100e9, 1001)
IREF_A = 200e-6
TOP = ROOT / "circuits" / "vco_top.sp"

BLOCKS = {"xpair": "pair", "xtail": "tail", "xbank": "bank", "xvaractor": "varactor",
          "xbuffer": "buffer", "xline": "line", "xbus": "rails"}
TOP_DEVICES = {"rtune": "tune", "rloadp": "load", "rloadn": "load"}


class BenchError(RuntimeError):
    pass


# arithmetic

def leeson_dbchz(noise_factor, kelvin, signal_w, f0_hz, q, offset_hz):
    """Leeson's L(df) in dBc/Hz, without a flicker corner."""
    for name, value in (("F", noise_factor), ("T", kelvin), ("Psig", signal_w),
                        ("f0", f0_hz), ("Q", q), ("df", offset_hz)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"Leeson needs a positive {name}, got {value!r}")
    ratio = 2 * noise_factor * BOLTZMANN * kelvin / signal_w
    return 10 * math.log10(ratio * (1 + (f0_hz / (2 * q * offset_hz)) ** 2))


def fm_dbchz(gain_hz_per_v, density_v2_per_hz, offset_hz):
    """Narrow-band FM sideband of a noise voltage through the tuning gain, in dBc/Hz."""
    if not math.isfinite(density_v2_per_hz) or density_v2_per_hz <= 0:
        raise BenchError(f"the noise density must be positive, got {density_v2_per_hz!r}")
    if not math.isfinite(gain_hz_per_v) or gain_hz_per_v == 0:
        raise BenchError(f"the tuning gain must be finite and not zero, got {gain_hz_per_v!r}")
    if offset_hz <= 0:
        raise BenchError("the offset must be positive")
    return 10 * math.log10(gain_hz_per_v ** 2 * density_v2_per_hz / (2 * offset_hz ** 2))


def power_sum_db(*levels):
    """Sum of uncorrelated levels given in dB."""
    if not levels:
        raise BenchError("nothing to add")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def fom_dbchz(phase_noise, f0_hz, offset_hz, power_w):
    if power_w <= 0 or f0_hz <= 0 or offset_hz <= 0:
        raise BenchError("FoM needs a positive power, f0 and offset")
    return phase_noise - 20 * math.log10(f0_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)


def swing_estimate(tail_a, rp_ohm):
    """Differential amplitude of a current-limited pair: (4/pi) Itail into each side's Rp/2."""
    return 4 / math.pi * tail_a * rp_ohm / 2


def resonance(frequency, total, tank):
    """f0 where Im(Ytotal) crosses zero upwards, Q from its slope over Re(Ytank), and Rp = 1/Re(Ytank).

    The admittances are differential, across tp and tn. A cubic through the four
    points around the crossing gives f0 and the slope.
    """
    frequency = np.asarray(frequency, float)
    susceptance = np.imag(total)
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) != 1:
        raise BenchError(f"expected one resonance in the sweep, found {len(rising)}")
    index = int(rising[0])
    if index < 1 or index + 2 >= len(frequency):
        raise BenchError("the resonance lies at the edge of the sweep")
    span = slice(index - 1, index + 3)
    scale = frequency[index]
    fit = np.polyfit(frequency[span] / scale - 1, susceptance[span], 3)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12]
    low, high = frequency[index] / scale - 1, frequency[index + 1] / scale - 1
    inside = [root for root in roots if low <= root <= high]
    if len(inside) != 1:
        raise BenchError("the susceptance has no single zero between its sign change")
    f0 = scale * (1 + inside[0])
    slope = np.polyval(np.polyder(fit), inside[0]) / scale
    conductance = float(np.interp(f0, frequency, np.real(tank)))
    if conductance <= 0:
        raise BenchError(f"the tank has no loss at f0 (Re Y = {conductance:g} S)")
    return f0, f0 * slope / (2 * conductance), 1 / conductance


def pair_capacitance(frequency, tank, f0):
    """The differential capacitance that brings the tank alone to resonance at f0."""
    if not frequency[0] < f0 < frequency[-1]:
        raise BenchError(f"{f0 / 1e9:.3f} GHz lies outside the sweep")
    susceptance = float(np.interp(f0, frequency, np.imag(tank)))
    farad = -susceptance / (2 * math.pi * f0)
    if farad <= 0:
        raise BenchError(f"the tank alone resonates below {f0 / 1e9:.3f} GHz, so no pair capacitance fits")
    return farad


def loaded(frequency, tank, farad):
    """f0, Q and Rp of the tank with a fixed differential capacitance across it."""
    total = tank + 1j * 2 * math.pi * np.asarray(frequency, float) * farad
    return resonance(frequency, total, tank)


# ngspice output

def result_values(log, key, labelled=False):
    """The numbers of every 'RESULT key ...' line, by label where each line gives one after the key."""
    rows = {} if labelled else []
    for line in log.splitlines():
        words = line.split()
        if words[:2] != ["RESULT", key]:
            continue
        words = words[2:]
        label = words.pop(0) if labelled and words else None
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"garbled RESULT line: {line.strip()!r}") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise BenchError(f"garbled RESULT line: {line.strip()!r}")
        if labelled:
            if label in rows:
                raise BenchError(f"RESULT {key} {label} is printed twice")
            rows[label] = values
        else:
            rows.append(values)
    if not rows:
        raise BenchError(f"no RESULT {key} line in the ngspice log")
    return rows


def noise_section(log, label):
    """The 'name = value' lines that ngspice printed between BEGIN label and END label."""
    lines = log.splitlines()
    try:
        start = lines.index(f"BEGIN {label}")
        stop = lines.index(f"END {label}", start)
    except ValueError:
        raise BenchError(f"no noise section {label} in the ngspice log") from None
    values = {}
    for line in lines[start + 1:stop]:
        if not line.strip():
            continue
        name, equals, text = line.rpartition(" = ")
        if not equals:
            raise BenchError(f"garbled line in noise section {label}: {line.strip()!r}")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"garbled value in noise section {label}: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"noise section {label}: {name.strip()} is {text.strip()}")
        values[name.strip()] = value
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in values:
            raise BenchError(f"noise section {label} has no {needed}")
    return values


def device_totals(section):
    """Each device's output noise density (V/rtHz) from a noise section, with its parts dropped.

    ngspice prints a device as onoise_NAME and its generators as onoise_NAME_PART or
    'onoise_NAME PART'. The totals must add up to onoise_spectrum in power.
    """
    names = [name[len("onoise_"):] for name in section if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        parent = any(name[:cut] in known for cut in range(1, len(name)) if name[cut] in "_ ")
        if not parent:
            totals[name] = section["onoise_" + name]
    total = section["onoise_spectrum"]
    added = math.sqrt(sum(value ** 2 for value in totals.values()))
    if total <= 0 or abs(added - total) > 1e-3 * total:
        raise BenchError(f"the devices add up to {added:.6g} V/rtHz, but ngspice's total is {total:.6g}")
    return totals


def poly_noise(section):
    """Total noise of the kit's poly resistors (r3_cmc, nr1 in each resistor cell) in a section.

    They must not be silent, or every share that they carry reads low.
    """
    poly = [value for device, value in device_totals(section).items()
            if device.startswith("n.") and device.endswith(".nr1")]
    if not poly:
        raise BenchError("no poly resistor in the noise section")
    if max(poly) <= 0:
        raise BenchError(f"the {len(poly)} poly resistors make no noise")
    return math.sqrt(sum(value ** 2 for value in poly))


def block_of(device):
    """The block a flattened device name belongs to: q.xpair.xq1 is in the pair."""
    parts = device.split(".")
    if len(parts) > 1:
        return BLOCKS.get(parts[1], "bench")
    return TOP_DEVICES.get(device, "bench")


def block_densities(section, scale=1.0):
    """Noise power density (unit squared per Hz) of each block, each device's output density times scale."""
    groups = {}
    for device, value in device_totals(section).items():
        block = block_of(device)
        groups[block] = groups.get(block, 0.0) + (value * scale) ** 2
    return groups


def input_densities(section):
    """Each block's share of the input-referred density (A^2/Hz at the injection)."""
    output, referred = section["onoise_spectrum"], section["inoise_spectrum"]
    if output <= 0 or referred <= 0:
        raise BenchError("the noise section has no output or input noise")
    return block_densities(section, referred / output)


def read_sweep(path):
    data = vcomeas.read_named(path)
    needed = ("frequency", "ytotal_real", "ytotal_imag", "ypair_real", "ypair_imag")
    for name in needed:
        if name not in data:
            raise BenchError(f"{path} has no column {name}")
    total = data["ytotal_real"] + 1j * data["ytotal_imag"]
    pair = data["ypair_real"] + 1j * data["ypair_imag"]
    return data["frequency"], total, total - pair


# decks

def flat_core(text):
    """The body of vco_top at the bench's top level, with the pair behind sense sources.

    The pair's collectors and emitters are taken through 0 V sources, so the
    pair's own admittance and the tail's current can be read apart from the tank.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "vco_top"]]
    if len(starts) != 1:
        raise BenchError(f"{TOP} must hold one .subckt vco_top")
    start = starts[0]
    try:
        stop = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise BenchError(f"{TOP}: vco_top has no .ends") from None
    body, pairs = [], 0
    for line in lines[start + 1:stop]:
        words = ["0" if word == "gnd" else word for word in line.split()]
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "xpair":
            if words[1:] != ["tp", "tn", "tail", "0", "vco_pair"]:
                raise BenchError(f"{TOP}: the pair is no longer 'xpair tp tn tail gnd vco_pair'")
            pairs += 1
            words = ["xpair", "pairp", "pairn", "pairtail", "0", "vco_pair"]
        body.append(" ".join(words))
    if pairs != 1:
        raise BenchError(f"{TOP}: vco_top has {pairs} pair instances, expected one")
    body += ["vsensep tp pairp 0", "vsensen tn pairn 0", "vsensetail tail pairtail 0"]
    return body


def bench_lines(header, netlist):
    """Header, cells, the flattened core and the tuning bench's supplies and sources."""
    bits = [BAND >> bit & 1 for bit in (2, 1, 0)]
    lines = [
        f".include {header}",
        f".include {netlist}",
        "",
        *flat_core(TOP.read_text()),
        "",
        "vcc vcc 0 {vdd}",
        "vccbuf vccbuf 0 {vbuf}",
        "vctl vctl 0 {vctl}",
        f"vband2 band2_drive 0 {{{bits[0]}*vctl}}",
        "rband2 band2_drive band2 1k",
        f"vband1 band1_drive 0 {{{bits[1]}*vctl}}",
        "rband1 band1_drive band1 1k",
        f"vband0 band0_drive 0 {{{bits[2]}*vctl}}",
        "rband0 band0_drive band0 1k",
        "vtail1 tail1_drive 0 {vctl}",
        "rtail1 tail1_drive tail1 1k",
        "vtail0 tail0_drive 0 0",
        "rtail0 tail0_drive tail0 1k",
        f"vtune vtune_drive 0 {VTUNE_V}",
        "rtune vtune_drive vtune 1k",
        f"iref 0 iref {IREF_A:g}",
        "rref iref 0 100k",
        "rloadp outp 0 50",
        "rloadn outn 0 50",
    ]
    return lines


AC_CASES = {
    "tune": (VTUNE_V, 0.0),
    "tune_low": (VTUNE_V - TUNE_STEP_V, 0.0),
    "tune_high": (VTUNE_V + TUNE_STEP_V, 0.0),
    "bias_low": (VTUNE_V, -BIAS_NUDGE_A),
    "bias_high": (VTUNE_V, BIAS_NUDGE_A),
}
AC_VTUNES = (VTUNE_V - TUNE_STEP_V, VTUNE_V + TUNE_STEP_V)


def ac_deck(header, netlist):
    """Operating point and differential admittance sweeps: at the tune, either side of it, and with vbias nudged."""
    start, stop, points = SWEEP_HZ
    lines = [
        f"* baobab-tank noise bench: tank admittance, band {BAND}",
        *bench_lines(header, netlist),
        "",
        "* 1 A into tp and out of tn, so 1/v(tp, tn) reads as the differential admittance",
        "iin tn tp dc 0 ac 1",
        "inudge 0 vbias dc 0",
        ".options sparse",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for label, (tune, nudge) in AC_CASES.items():
        lines += [
            f"alter vtune dc = {tune}",
            f"alter inudge dc = {nudge:g}",
            "op",
            "let vbias_dc = v(vbias)",
            "let vtune_dc = v(vtune)",
            "let balance = v(tp) - v(tn)",
            "let itail_dc = -i(vsensetail)",
            f'echo "RESULT op {label} $&vtune_dc $&vbias_dc $&balance $&itail_dc"',
            f"ac lin {points} {start:g} {stop:g}",
            "let vd = v(tp) - v(tn)",
            "let ytotal = 1 / vd",
            "let ypair = (i(vsensep) - i(vsensen)) / 2 / vd",
            "let ytotal_real = real(ytotal)",
            "let ytotal_imag = imag(ytotal)",
            "let ypair_real = real(ypair)",
            "let ypair_imag = imag(ypair)",
            f"wrdata sweep_{label}.dat ytotal_real ytotal_imag ypair_real ypair_imag",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NOISE_RUNS = (
    # label, output, at
    ("tank", "v(tp, tn)", "f0"),
    ("tail", "v(tailsense)", "2f0"),
    ("vtune", "v(vtune)", "offset"),
    ("vbias", "v(vbias)", "offset"),
    ("gates", "v(gatecm)", "offset"),
)


def noise_deck(header, netlist, f0):
    """.noise at f0 across the tank, at 2 f0 on the tail current, and at the offset on vtune and vbias.

    KLU gives wrong .noise results, so the sparse solver is selected.
    """
    at = {"f0": f0, "2f0": 2 * f0, "offset": OFFSET_HZ}
    lines = [
        f"* baobab-tank noise bench: .noise of the core, band {BAND}",
        *bench_lines(header, netlist),
        "",
        "iin tn tp dc 0 ac 1",
        "* the tail current as a voltage, and the mean of the varactor gates",
        "htail tailsense 0 vsensetail 1",
        "egatep gatehalf 0 xvaractor.gatep 0 0.5",
        "egaten gatecm gatehalf xvaractor.gaten 0 0.5",
        ".options sparse",
        "",
        ".control",
        "op",
        "let balance = v(tp) - v(tn)",
        'echo "RESULT balance $&balance"',
    ]
    for label, output, where in NOISE_RUNS:
        frequency = at[where]
        lines += [
            f"noise {output} iin lin 1 {frequency:.9g} {frequency:.9g} 1",
            f'echo "BEGIN {label}"',
            "print all",
            f'echo "END {label}"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tran_deck(header, netlist):
    """0.6 ns from the operating point with the tuning bench's kick, for each AC case.

    These give the oscillation frequency, the swing and the core power, and the
    tuning gains at full swing.
    """
    lines = [
        f"* baobab-tank noise bench: swing and core power, band {BAND}",
        *bench_lines(header, netlist),
        "",
        "ikick tp tn PULSE(0 10m 1p 0.5p 0.5p 1.5p 1)",
        "inudge 0 vbias dc 0",
        ".options reltol=1e-3 method=gear",
        "",
        ".control",
        "save v(tp) v(tn) v(vcc) v(vctl) v(iref) i(vcc) i(vctl) v(vbias)",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for label, (tune, nudge) in AC_CASES.items():
        lines += [
            f"alter vtune dc = {tune}",
            f"alter inudge dc = {nudge:g}",
            "tran 0.1p 0.6n 0 0.1p",
            "let vd = v(tp) - v(tn)",
            f"let pcore = -v(vcc)*i(vcc) - v(vctl)*i(vctl) + v(iref)*{IREF_A:g}",
            "let vbias_tran = v(vbias)",
            f"wrdata swing_{label}.dat vd pcore vbias_tran",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# runs

def operating_points(log):
    """vtune, vbias, v(tp, tn) and the tail current of each AC case, checked for a balanced pair."""
    points = result_values(log, "op", labelled=True)
    for label in AC_CASES:
        if label not in points or len(points[label]) != 4:
            raise BenchError(f"no operating point for {label}")
        if abs(points[label][2]) > 1e-3:
            raise BenchError(f"the pair is not at its balanced point in {label} (v(tp, tn) = {points[label][2]:.4g} V)")
    return points


def swing(path, f0_guess):
    """Frequency, differential amplitude, mean core power and mean vbias of one transient."""
    data = vcomeas.read_named(path)
    for name in ("time", "vd", "pcore", "vbias_tran"):
        if name not in data:
            raise BenchError(f"{path} has no column {name}")
    time = data["time"]
    frequency, first, last, _ = vcomeas.measure_frequency(time, data["vd"])
    if not 0.5 * f0_guess < frequency < 1.5 * f0_guess:
        raise BenchError(f"{path.name}: the core runs at {frequency / 1e9:.2f} GHz, "
                         f"far from the tank's {f0_guess / 1e9:.2f} GHz")
    amplitude = vcomeas.fundamental(time, data["vd"], frequency, first, last)
    keep = (time >= first) & (time <= last)
    span = time[keep][-1] - time[keep][0]
    power = float(np.trapezoid(data["pcore"][keep], time[keep]) / span)
    vbias = float(np.trapezoid(data["vbias_tran"][keep], time[keep]) / span)
    return frequency, amplitude, power, vbias


def gain(low, high, low_volts, high_volts):
    if high_volts == low_volts:
        raise BenchError("the two points of a tuning gain sit at the same voltage")
    return (high - low) / (high_volts - low_volts)


def measure(folder, header, netlist, celsius):
    folder = pathlib.Path(folder)
    ac_log = kitsim.run(ac_deck(header, netlist), folder, "noise_ac")
    points = operating_points(ac_log)
    sweeps = {label: read_sweep(folder / f"sweep_{label}.dat") for label in AC_CASES}
    small_signal_f0 = resonance(*sweeps["tune"])[0]

    kitsim.run(tran_deck(header, netlist), folder, "noise_tran")
    swings = {label: swing(folder / f"swing_{label}.dat", small_signal_f0) for label in AC_CASES}
    f0, amplitude, power, _ = swings["tune"]
    tune_gain = gain(swings["tune_low"][0], swings["tune_high"][0], *AC_VTUNES)
    bias_gain = gain(swings["bias_low"][0], swings["bias_high"][0], swings["bias_low"][3], swings["bias_high"][3])

    # The pair's small-signal capacitance at its balanced point is well above its mean over
    # a cycle, so the AC resonance sits below the oscillation. We take the pair as the fixed
    # capacitance that tunes the tank alone to the transient's frequency instead.
    frequency, total, tank = sweeps["tune"]
    pair_farad = pair_capacitance(frequency, tank, f0)
    tuned = {label: loaded(sweep[0], sweep[2], pair_farad) for label, sweep in sweeps.items()}
    _, q, rp = tuned["tune"]
    small_signal_farad = float(np.interp(f0, frequency, np.imag(total - tank))) / (2 * math.pi * f0)
    small_signal_gains = (
        gain(tuned["tune_low"][0], tuned["tune_high"][0], points["tune_low"][0], points["tune_high"][0]),
        gain(tuned["bias_low"][0], tuned["bias_high"][0], points["bias_low"][1], points["bias_high"][1]),
    )

    noise_log = kitsim.run(noise_deck(header, netlist, f0), folder, "noise_noise")
    if abs(result_values(noise_log, "balance")[0][0]) > 1e-3:
        raise BenchError("the pair is not at its balanced point in the noise deck")
    sections = {label: noise_section(noise_log, label) for label, _, _ in NOISE_RUNS}
    poly_noise(sections["gates"])

    kelvin = celsius + KELVIN
    tank_noise = 4 * BOLTZMANN * kelvin / rp
    shares = input_densities(sections["tank"])
    shares["tail, from 2 f0"] = block_densities(sections["tail"]).get("tail", 0.0) / math.pi ** 2
    factor = sum(shares.values()) / tank_noise

    signal = amplitude ** 2 / (2 * rp)
    leeson = leeson_dbchz(factor, kelvin, signal, f0, q, OFFSET_HZ)
    tune_density = sections["vtune"]["onoise_spectrum"] ** 2
    gate_density = sections["gates"]["onoise_spectrum"] ** 2
    fm_tune = fm_dbchz(tune_gain, tune_density, OFFSET_HZ)
    fm_bias = fm_dbchz(bias_gain, gate_density, OFFSET_HZ)
    total_dbchz = power_sum_db(leeson, fm_tune, fm_bias)
    return {
        "f0": f0, "small_signal_f0": small_signal_f0, "pair_farad": pair_farad,
        "small_signal_farad": small_signal_farad, "q": q, "rp": rp, "kelvin": kelvin,
        "tank_noise": tank_noise, "shares": shares, "factor": factor, "amplitude": amplitude,
        "signal": signal, "power": power, "itail": points["tune"][3], "leeson": leeson,
        "tune_gain": tune_gain, "bias_gain": bias_gain, "small_signal_gains": small_signal_gains,
        "tune_density": tune_density, "bias_density": sections["vbias"]["onoise_spectrum"] ** 2,
        "gate_density": gate_density, "fm_tune": fm_tune, "fm_bias": fm_bias, "total": total_dbchz,
        "fom": fom_dbchz(total_dbchz, f0, OFFSET_HZ, power),
    }


def report(figures):
    """Plain lines for the log, with no ' = ' so that signoff reads only the two figures."""
    shares = figures["shares"]
    lines = [
        "both figures are estimates from .noise: ngspice has no periodic noise analysis, and its devices",
        "are silent in transient, so the noise below is that of the core at its balanced operating point",
        "the pair's share is taken at that point, where both devices conduct, so it reads high against a",
        "pair that switches; the tail's share is its noise at 2 f0 commutated by a square wave (1/pi^2)",
        f"tank at band {BAND}, vtune {VTUNE_V:.1f} V, tail code 2: oscillating at {figures['f0'] / 1e9:.3f} GHz in a "
        f"transient, AC resonance with the pair at its balanced point {figures['small_signal_f0'] / 1e9:.3f} GHz",
        f"the pair taken as {figures['pair_farad'] * 1e15:.2f} fF across tp and tn, which tunes the tank alone to the "
        f"transient's frequency (small-signal {figures['small_signal_farad'] * 1e15:.2f} fF)",
        f"loaded Q {figures['q']:.2f} from the susceptance slope, Rp {figures['rp']:.1f} ohm across tp and tn, "
        "from the extracted blocks",
        f"tank loss noise 4kT/Rp {figures['tank_noise']:.4g} A^2/Hz at {figures['kelvin']:.2f} K",
        "noise into the tank at f0 by block (A^2/Hz, and as a share of 4kT/Rp):",
    ]
    for block, density in sorted(shares.items(), key=lambda item: -item[1]):
        lines.append(f"  {block:16s} {density:.4g}  {density / figures['tank_noise']:.3f}")
    estimate = swing_estimate(figures["itail"], figures["rp"])
    lines += [
        f"noise factor F {figures['factor']:.3f} ({10 * math.log10(figures['factor']):.2f} dB)",
        f"swing {figures['amplitude'] * 1e3:.1f} mV differential from the transient "
        f"(current-limited estimate {estimate * 1e3:.1f} mV at Itail {figures['itail'] * 1e3:.2f} mA)",
        f"Psig {figures['signal'] * 1e3:.4f} mW from the transient's swing into Rp",
        f"Leeson part {figures['leeson']:.2f} dBc/Hz at {OFFSET_HZ / 1e6:.0f} MHz",
        f"tuning gain at full swing {figures['tune_gain'] / 1e9:.3f} GHz/V on vtune and {figures['bias_gain'] / 1e9:.3f} "
        f"GHz/V on vbias, from transients {TUNE_STEP_V * 1e3:.0f} mV and {BIAS_NUDGE_A * 1e6:.0f} uA either side",
        f"(small-signal, AC with the pair's fixed capacitance: {figures['small_signal_gains'][0] / 1e9:.3f} and "
        f"{figures['small_signal_gains'][1] / 1e9:.3f} GHz/V)",
        f"vtune noise {math.sqrt(figures['tune_density']) * 1e9:.3f} nV/rtHz, FM part {figures['fm_tune']:.2f} dBc/Hz",
        f"vbias noise {math.sqrt(figures['bias_density']) * 1e9:.3f} nV/rtHz, at the varactor gates "
        f"{math.sqrt(figures['gate_density']) * 1e9:.3f} nV/rtHz, FM part {figures['fm_bias']:.2f} dBc/Hz",
        f"core power {figures['power'] * 1e3:.3f} mW from vcc, vctl and iref, averaged over the transient",
    ]
    return lines


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    folder, header, netlist, temperature = (os.environ.get(name) for name in names)
    if not all((folder, header, netlist, temperature)):
        print(f"noise: {', '.join(names)} must all be set", file=sys.stderr)
        return 1
    try:
        celsius = float(temperature)
    except ValueError:
        print(f"noise: SIGNOFF_TEMP is {temperature!r}, not a temperature", file=sys.stderr)
        return 1
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            print(f"noise: {path} is missing", file=sys.stderr)
            return 1
    try:
        figures = measure(folder, header, netlist, celsius)
    except (BenchError, vcomeas.MeasureError, kitsim.SimError, OSError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1
    print("\n".join(report(figures)))
    print(f"pn_10mhz_dbchz = {figures['total']:.2f}")
    print(f"fom_dbchz = {figures['fom']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
