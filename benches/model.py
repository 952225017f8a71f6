#!/usr/bin/env python3
"""The real-number model, fitted from block runs at this corner, against eight core transients."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import vcomeas  # noqa: E402
from tools import kitsim  # noqa: E402

FREQUENCIES_HZ = np.arange(50e9, 100e9 + 1.0, 5e9)
TUNES_V = np.round(np.arange(0.2, 1.0 + 1e-9, 0.1), 3)
TAIL_CODES = range(4)
BANDS = range(8)
CENTRE_MV = 600
TAIL_CODE = 2
TARGET_HZ = 79.5e9
RAILS = ("bank", "pair", "varactor", "buffer")

# large-signal drive: differential peak amplitudes, at three frequencies around the core's
AMPLITUDES_V = (0.05, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)
DRIVES_HZ = (62e9, 70e9, 78e9)
VARACTOR_DRIVE = 1
SWING_TUNES_V = (0.2, 0.6, 1.0)
DRIVE_STEP_S = 0.25e-12
SETTLE_CYCLES = 2
MEASURED_CYCLES = 4

MODEL_SOURCES = ("model/vco_model.sv", "model/model_bench.sv", "logic/band_search.sv")


class ModelError(RuntimeError):
    pass


# Block runs
# Each block is driven differentially by 1 V from two sources at vdd, so -i(source) is its
# differential admittance. One group of bias parts (reference, tail DAC at code 2 and a pair
# on DC collectors) gives vbias and iref as in vco_top, apart from the pair that is measured.

SUPPLIES_AND_BIAS = [
    "vcc vcc 0 {vdd}",
    "vccbuf vccbuf 0 {vbuf}",
    "vctl vctl 0 {vctl}",
    "",
    "* bias group, tail code 2",
    "iref 0 iref 200u",
    "rref iref 0 100k",
    "vbiastail1 biastail1 0 {vctl}",
    "vbiastail0 biastail0 0 0",
    "xbiasdac biastail vbias iref biastail1 biastail0 vcc vctl 0 tail_dac",
    "xbiaspair vcc vcc biastail 0 vco_pair",
]


def block_deck(header, netlist):
    drives = []

    def drive(name, plus, minus):
        drives.append(name)
        return [f"v{name}p {plus} 0 dc {{vdd}} ac 0.5", f"v{name}n {minus} 0 dc {{vdd}} ac 0.5 180"]

    lines = [
        "* baobab-tank model: differential admittance of each block, 50 to 100 GHz",
        f".include {header}",
        f".include {netlist}",
        ".param pb2=0 pb1=0 pb0=0 ptune=0.2 ptail1=0 ptail0=0",
        *SUPPLIES_AND_BIAS,
        "",
        "* shorted line, centre tap on vcc",
        *drive("line", "linep", "linen"),
        "xline linep linen vcc tank_line",
    ]
    for rail in RAILS:
        lines += [
            f"* {rail} rail, far end shorted and open",
            *drive(f"{rail}short", f"{rail}sa", f"{rail}sb"),
            f"x{rail}short {rail}sa {rail}sb {rail}s {rail}s tank_bus_{rail}",
            *drive(f"{rail}open", f"{rail}oa", f"{rail}ob"),
            f"x{rail}open {rail}oa {rail}ob {rail}ofa {rail}ofb tank_bus_{rail}",
        ]
    lines += [
        "* bank",
        *drive("bank", "bankp", "bankn"),
        "vb2 band2 0 {pb2*vctl}",
        "vb1 band1 0 {pb1*vctl}",
        "vb0 band0 0 {pb0*vctl}",
        "xbank bankp bankn band2 band1 band0 vctl 0 band_bank",
        "* varactor",
        *drive("varactor", "varp", "varn"),
        "vtune vtune 0 {ptune}",
        "xvaractor varp varn vtune vbias vcc vctl 0 varactor_pair",
        "* buffer",
        *drive("buffer", "bufp", "bufn"),
        "xbuffer bufp bufn outp outn iref vccbuf 0 vco_buffer",
        "rloadp outp 0 50",
        "rloadn outn 0 50",
        "* pair on its own tail DAC, for the tail current",
        "ipairref 0 pairref 200u",
        "rpairref pairref 0 100k",
        "vtail1 tail1 0 {ptail1*vctl}",
        "vtail0 tail0 0 {ptail0*vctl}",
        "xpairdac dactail pairbias pairref tail1 tail0 vcc vctl 0 tail_dac",
        "vtailsense pairtail dactail 0",
        "xpair vcc vcc pairtail 0 vco_pair",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for case in range(len(TUNES_V)):
        band = min(case, 7)
        tail = min(case, 3)
        lines += [
            f"alterparam pb2 = {band >> 2 & 1}",
            f"alterparam pb1 = {band >> 1 & 1}",
            f"alterparam pb0 = {band & 1}",
            f"alterparam ptune = {TUNES_V[case]}",
            f"alterparam ptail1 = {tail >> 1 & 1}",
            f"alterparam ptail0 = {tail & 1}",
            "reset",
            "op",
            "let itail = i(vtailsense)",
            f'echo "TAIL {tail} $&itail"',
            f"ac lin {len(FREQUENCIES_HZ)} {FREQUENCIES_HZ[0]:.6g} {FREQUENCIES_HZ[-1]:.6g}",
        ]
        names = []
        for name in drives:
            lines += [f"let {name}_re = real(-i(v{name}p))", f"let {name}_im = imag(-i(v{name}p))"]
            names += [f"{name}_re", f"{name}_im"]
        lines += [f"wrdata blocks_case{case}.dat {' '.join(names)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", drives


def read_sweep(path, columns):
    """An ngspice wrdata file of an AC sweep (wr_singlescale, wr_vecnames) as an array."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][0] != "frequency":
        raise ModelError(f"{path}: no header of vector names or no data")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise ModelError(f"{path}: line {number} has {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return data


def read_case(path, drives):
    data = read_sweep(path, columns=1 + 2 * len(drives))
    frequency = data[:, 0]
    if len(frequency) != len(FREQUENCIES_HZ) or not np.allclose(frequency, FREQUENCIES_HZ, rtol=1e-6):
        raise ModelError(f"{path}: frequencies {frequency} are not the sweep's")
    return {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(drives)}


def read_tail_currents(log):
    currents = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "TAIL":
            try:
                currents[int(parts[1])] = abs(float(parts[2]))
            except ValueError:
                raise ModelError(f"garbled tail current line: {line!r}") from None
    missing = [code for code in TAIL_CODES if code not in currents]
    if missing:
        raise ModelError(f"no tail current for codes {missing} in the block run's log")
    return currents


# Large-signal runs
# The pair at each tail code and the varactor at three tunes, one instance a case, driven by a
# sine of each amplitude and frequency. The fundamental of each block's current gives its
# capacitance and conductance at that swing, as the oscillator's own describing function sees
# them. The pair's large-signal capacitance moves with frequency as well as with swing, so it is
# tabulated against both. The varactor is taken as a ratio to its AC figures at 70 GHz. The bank
# and the buffer moved by under 0.2 % and 0.3 fF up to 0.8 V at tt, so they keep their AC figures.

def swing_deck(header, netlist):
    drives = []

    def drive(name, plus, minus):
        drives.append(name)
        return [f"v{name}p {plus} 0 dc {{vdd}} sin({{vdd}} {{amplitude/2}} {{drive}} 0 0 0)",
                f"v{name}n {minus} 0 dc {{vdd}} sin({{vdd}} {{amplitude/2}} {{drive}} 0 0 180)"]

    lines = [
        "* baobab-tank model: each block under a differential sine, every case at once",
        f".include {header}",
        f".include {netlist}",
        f".param amplitude=0.05 drive={DRIVES_HZ[0]:.6g}",
        *SUPPLIES_AND_BIAS,
    ]
    for index, tune in enumerate(SWING_TUNES_V):
        lines += [
            *drive(f"varactor{index}", f"var{index}p", f"var{index}n"),
            f"vtune{index} vtune{index} 0 {tune}",
            f"xvaractor{index} var{index}p var{index}n vtune{index} vbias vcc vctl 0 varactor_pair",
        ]
    for code in TAIL_CODES:
        lines += [
            *drive(f"pair{code}", f"pair{code}p", f"pair{code}n"),
            f"ipairref{code} 0 pairref{code} 200u",
            f"rpairref{code} pairref{code} 0 100k",
            f"xpairdac{code} pairtail{code} pairbias{code} pairref{code} {'vctl' if code & 2 else '0'} "
            f"{'vctl' if code & 1 else '0'} vcc vctl 0 tail_dac",
            f"xpair{code} pair{code}p pair{code}n pairtail{code} 0 vco_pair",
        ]
    currents = " ".join(f"i(v{name}p)" for name in drives)
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {currents}",
    ]
    for drive_index, drive in enumerate(DRIVES_HZ):
        stop = (SETTLE_CYCLES + MEASURED_CYCLES) / drive
        for index, amplitude in enumerate(AMPLITUDES_V):
            lines += [
                f"alterparam drive = {drive:.6g}",
                f"alterparam amplitude = {amplitude}",
                "reset",
                f"tran {DRIVE_STEP_S:.3g} {stop:.6g} 0 {DRIVE_STEP_S:.3g}",
                f"wrdata swing_f{drive_index}_a{index}.dat {currents}",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", drives


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude X of the component at frequency, with x(t) = Re(X exp(j w t)), over whole periods."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1) or round(cycles) < 1:
        raise ModelError("the phasor window is not a whole number of periods")
    inner = (time > start) & (time < stop)
    if np.count_nonzero(inner) < 16 * round(cycles):
        raise ModelError("too few time points in the phasor window")
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inner], [np.interp(stop, time, signal)]))
    product = values * np.exp(-2j * np.pi * frequency * points)
    return 2 * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(points)) / (stop - start)


def read_swing(path, drives, amplitude, drive):
    """Admittance of each drive at one amplitude and frequency: the current's phasor over the drive's, -j A."""
    data = vcomeas.read_wrdata(path, columns=1 + len(drives))
    time = data[:, 0]
    stop = (SETTLE_CYCLES + MEASURED_CYCLES) / drive
    start = SETTLE_CYCLES / drive
    if time[-1] < stop * (1 - 1e-6):
        raise ModelError(f"{path}: the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    voltage = -1j * amplitude
    return {name: phasor(time, -data[:, 1 + k], drive, start, min(stop, time[-1])) / voltage
            for k, name in enumerate(drives)}


def read_swings(folder, drives):
    """Admittances by drive frequency and amplitude, from the swing run's files."""
    return [[read_swing(pathlib.Path(folder) / f"swing_f{drive_index}_a{index}.dat", drives, amplitude, drive)
             for index, amplitude in enumerate(AMPLITUDES_V)]
            for drive_index, drive in enumerate(DRIVES_HZ)]


# Fit

def pi_section(y_short, y_open):
    """Series impedance and total shunt admittance of a symmetric pi section.

    From the admittance into one end with the far end shorted (y_short) and open (y_open).
    With a the shunt at each end and Z the series arm: y_short = a + 1/Z and
    y_open = a + a/(1 + Z a), solved by iterating a from the open-end quadratic.
    """
    y_short = np.asarray(y_short, dtype=complex)
    y_open = np.asarray(y_open, dtype=complex)
    if np.any(np.abs(y_short) <= np.abs(y_open)):
        raise ModelError("a shorted rail admits no more than the open one, so the rail runs are broken")
    shunt = y_open / 2
    for _ in range(50):
        series = 1 / (y_short - shunt)
        # Z a^2 + (2 - y_open Z) a - y_open = 0, the root near y_open / 2
        b = 2 - y_open * series
        root = np.sqrt(b * b + 4 * series * y_open)
        candidates = np.stack([(-b + root) / (2 * series), (-b - root) / (2 * series)])
        pick = np.argmin(np.abs(candidates - shunt), axis=0)
        shunt = np.take_along_axis(candidates, pick[None, :], axis=0)[0]
    series = 1 / (y_short - shunt)
    return series, 2 * shunt


def capacitance(admittance, frequency=FREQUENCIES_HZ):
    return np.imag(admittance) / (2 * math.pi * frequency)


def fit(cases, swings):
    """Model tables from the block runs: AC admittances, one case a tune step, and swing runs, one an amplitude."""
    first = cases[0]
    omega = 2 * math.pi * FREQUENCIES_HZ
    line_z = 1 / first["line"]
    if np.any(np.imag(line_z) <= 0):
        raise ModelError("the shorted line is not inductive over the sweep")
    tables = {
        "line_l": np.imag(line_z) / omega,
        "line_r": np.real(line_z),
    }
    for index, rail in enumerate(RAILS):
        series, shunt = pi_section(cases[0][f"{rail}short"], cases[0][f"{rail}open"])
        tables[f"rail_l{index}"] = np.imag(series) / omega
        tables[f"rail_r{index}"] = np.real(series)
        tables[f"rail_c{index}"] = capacitance(shunt)
    for band in BANDS:
        tables[f"bank_c{band}"] = capacitance(cases[band]["bank"])
        tables[f"bank_g{band}"] = np.real(cases[band]["bank"])
    for index in range(len(TUNES_V)):
        tables[f"varactor_c{index}"] = capacitance(cases[index]["varactor"])
        tables[f"varactor_g{index}"] = np.real(cases[index]["varactor"])
    tables["buffer_c"] = capacitance(first["buffer"])
    tables["buffer_g"] = np.real(first["buffer"])
    for name, values in tables.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"the fit of {name} is not finite")
    for name in [key for key in tables if "_c" in key] + ["line_l"]:
        if np.any(tables[name] <= 0):
            raise ModelError(f"the fit gives a capacitance or inductance of {name} that is not positive")

    # swing ratios against the smallest drive, and the pair's own conductance
    def ratios(name):
        values = np.array([swing[name] for swing in swings[VARACTOR_DRIVE]])
        if np.real(values[0]) == 0 or np.imag(values[0]) <= 0:
            raise ModelError(f"the large-signal run of {name} is not lossy and capacitive at the smallest swing")
        return np.imag(values) / np.imag(values[0]), np.real(values) / np.real(values[0])

    measured = [ratios(f"varactor{index}") for index in range(len(SWING_TUNES_V))]
    for index, tune in enumerate(TUNES_V):
        for part, name in enumerate(("varactor_kc", "varactor_kg")):
            table = np.array([ratio[part] for ratio in measured])
            tables[f"{name}{index}"] = np.array([np.interp(tune, SWING_TUNES_V, table[:, column])
                                                 for column in range(len(AMPLITUDES_V))])
    for code in TAIL_CODES:
        for drive_index, drive in enumerate(DRIVES_HZ):
            values = np.array([swing[f"pair{code}"] for swing in swings[drive_index]])
            if np.imag(values[0]) <= 0 or np.real(values[0]) >= 0:
                raise ModelError(f"the pair at tail code {code} gives no power or is not capacitive "
                                 f"at the smallest swing and {drive / 1e9:.0f} GHz")
            tables[f"pair_c{code}_{drive_index}"] = np.imag(values) / (2 * math.pi * drive)
            tables[f"pair_g{code}_{drive_index}"] = np.real(values)
    for name, values in tables.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"the fit of {name} is not finite")
    return tables


def parameter_file(tables, corner, command):
    """vco_params.svh: the tables as assignments in an initial block of vco_model."""
    lines = [
        f"// Generated by {command} from the block runs of corner {corner}. Do not edit by hand.",
        f"localparam int FREQUENCIES = {len(FREQUENCIES_HZ)};",
        f"localparam int TUNES = {len(TUNES_V)};",
        f"localparam int AMPLITUDES = {len(AMPLITUDES_V)};",
        f"localparam int DRIVES = {len(DRIVES_HZ)};",
        "initial begin",
    ]

    def assign(target, values):
        for index, value in enumerate(values):
            lines.append(f"    {target}[{index}] = {value:.9e};")

    assign("frequency_grid", FREQUENCIES_HZ)
    assign("tune_grid", TUNES_V)
    assign("line_l", tables["line_l"])
    assign("line_r", tables["line_r"])
    for index in range(len(RAILS)):
        for kind in ("l", "r", "c"):
            assign(f"rail_{kind}[{index}]", tables[f"rail_{kind}{index}"])
    for band in BANDS:
        assign(f"bank_c[{band}]", tables[f"bank_c{band}"])
        assign(f"bank_g[{band}]", tables[f"bank_g{band}"])
    for index in range(len(TUNES_V)):
        assign(f"varactor_c[{index}]", tables[f"varactor_c{index}"])
        assign(f"varactor_g[{index}]", tables[f"varactor_g{index}"])
    assign("buffer_c", tables["buffer_c"])
    assign("buffer_g", tables["buffer_g"])
    assign("amplitude_grid", AMPLITUDES_V)
    for index in range(len(TUNES_V)):
        assign(f"varactor_kc[{index}]", tables[f"varactor_kc{index}"])
        assign(f"varactor_kg[{index}]", tables[f"varactor_kg{index}"])
    assign("drive_grid", DRIVES_HZ)
    for code in TAIL_CODES:
        for drive_index in range(len(DRIVES_HZ)):
            assign(f"pair_c[{code}][{drive_index}]", tables[f"pair_c{code}_{drive_index}"])
            assign(f"pair_g[{code}][{drive_index}]", tables[f"pair_g{code}_{drive_index}"])
    lines += ["    loaded = 1'b1;", "end", ""]
    return "\n".join(lines)


# Core transients, as the tuning bench at 0.6 V tune

def core_deck(header, netlist):
    lines = [
        "* baobab-tank model: the core at 0.6 V tune, every band code, tail code 2",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'vco_top.sp'}",
        ".param pb2=0 pb1=0 pb0=0",
        "vcc vcc 0 {vdd}",
        "vccbuf vccbuf 0 {vbuf}",
        "vctl vctl 0 {vctl}",
        "vband2 band2_drive 0 {pb2*vctl}",
        "rband2 band2_drive band2 1k",
        "vband1 band1_drive 0 {pb1*vctl}",
        "rband1 band1_drive band1 1k",
        "vband0 band0_drive 0 {pb0*vctl}",
        "rband0 band0_drive band0 1k",
        "vtail1 tail1_drive 0 {vctl}",
        "rtail1 tail1_drive tail1 1k",
        "vtail0 tail0_drive 0 0",
        "rtail0 tail0_drive tail0 1k",
        f"vtune vtune_drive 0 {CENTRE_MV / 1000}",
        "rtune vtune_drive vtune 1k",
        "iref 0 iref 200u",
        "rref iref 0 100k",
        "xvco vcc vccbuf vctl 0 vtune band2 band1 band0 tail1 tail0 iref outp outn vco_top",
        "rloadp outp 0 50",
        "rloadn outn 0 50",
        "* 10 mA for 2 ps puts about 0.5 V across the tank, near the settled swing",
        "ikick xvco.tp xvco.tn PULSE(0 10m 1p 0.5p 0.5p 1.5p 1)",
        ".control",
        "save v(xvco.tp) v(xvco.tn) v(outp) v(outn)",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for band in BANDS:
        lines += [
            f"alterparam pb2 = {band >> 2 & 1}",
            f"alterparam pb1 = {band >> 1 & 1}",
            f"alterparam pb0 = {band & 1}",
            "reset",
            "tran 0.1p 0.6n 0 0.1p",
            "let vd = v(xvco.tp) - v(xvco.tn)",
            f"wrdata core_b{band}_v{CENTRE_MV}.dat vd v(outp) v(outn)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_frequencies(folder):
    keys = [(band, CENTRE_MV) for band in BANDS]
    points, failures = vcomeas.measure_points(folder, "core", keys)
    if failures:
        raise ModelError("core transients not measured: " + "; ".join(failures))
    return {band: points[band, CENTRE_MV]["frequency"] for band in BANDS}


# The model in Icarus

def run_model(folder):
    folder = pathlib.Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise ModelError(f"{source} is missing")
    if not (folder / "vco_params.svh").is_file():
        raise ModelError(f"{folder / 'vco_params.svh'} is missing")
    compiled = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(compiled), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError("iverilog failed: " + (build.stderr or build.stdout).strip())
    run = subprocess.run(["vvp", "-n", str(compiled), f"+target_hz={TARGET_HZ:.6e}"],
                         capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError("vvp failed: " + (run.stderr or run.stdout).strip())
    return read_model_output(run.stdout)


def read_model_output(text):
    """Model frequencies by (band, tune mV), amplitudes, and the search's final band."""
    table, amplitude, final = {}, {}, None
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] not in ("MODEL", "SEARCH"):
            continue
        try:
            if parts[0] == "MODEL" and len(parts) == 5:
                key = (int(parts[1]), int(round(float(parts[2]) * 1000)))
                table[key] = float(parts[3])
                amplitude[key] = float(parts[4])
                continue
            if parts[0] == "SEARCH" and len(parts) == 3 and parts[2] == "done":
                final = int(parts[1])
                continue
            if parts[0] == "SEARCH" and len(parts) == 3 and parts[2] == "timeout":
                raise ModelError(f"the search on the model timed out on band {parts[1]}")
        except ValueError:
            pass
        raise ModelError(f"garbled model line: {line!r}")
    if final is None:
        raise ModelError("the search on the model never raised done")
    missing = [band for band in BANDS if (band, CENTRE_MV) not in table]
    if missing:
        raise ModelError(f"the model printed no 0.6 V frequency for bands {missing}")
    if any(not math.isfinite(value) for value in table.values()):
        raise ModelError("the model printed a frequency that is not finite")
    return table, amplitude, final


# Figures

def frequency_error_pct(model, core):
    """Worst error of the model against the core at 0.6 V tune, in percent of the core, with its band."""
    if sorted(model) != sorted(core):
        raise ModelError(f"bands differ: model {sorted(model)}, core {sorted(core)}")
    errors = {}
    for band in core:
        if model[band] <= 0:
            raise ModelError(f"the model finds no resonance in band {band} within its tables")
        errors[band] = abs(model[band] - core[band]) / core[band] * 100
    band = max(errors, key=errors.get)
    return errors[band], band


def falling_steps(centre):
    """Codes whose 0.6 V frequency does not fall below that of the code before."""
    return [band for band in sorted(centre)[1:] if centre[band] >= centre[band - 1]]


def search_margin_hz(table, band, target=TARGET_HZ):
    """How far the target lies inside the band's tuning range (negative: outside)."""
    frequencies = [value for (code, _), value in table.items() if code == band]
    if not frequencies:
        raise ModelError(f"no model frequencies for band {band}")
    if min(frequencies) <= 0:
        raise ModelError(f"the model finds no resonance somewhere in band {band}")
    return min(max(frequencies) - target, target - min(frequencies))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value:
            print(f"model: {name} is not set", file=sys.stderr)
            return 1
    folder = pathlib.Path(folder)
    try:
        for path in (header, netlist):
            if not pathlib.Path(path).is_file():
                raise ModelError(f"{path} is missing")

        deck, drives = block_deck(header, netlist)
        log = kitsim.run(deck, folder, name="blocks")
        cases = [read_case(folder / f"blocks_case{case}.dat", drives) for case in range(len(TUNES_V))]
        deck, swing_drives = swing_deck(header, netlist)
        kitsim.run(deck, folder, name="swing")
        swings = read_swings(folder, swing_drives)
        tail_currents = read_tail_currents(log)
        tables = fit(cases, swings)
        (folder / "vco_params.svh").write_text(parameter_file(tables, corner, "python3 benches/model.py"))

        table, amplitude, final = run_model(folder)

        kitsim.run(core_deck(header, netlist), folder, name="core")
        core = core_frequencies(folder)
    except (ModelError, kitsim.SimError, vcomeas.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    centre = {band: table[band, CENTRE_MV] for band in BANDS}
    print("band  model GHz  core GHz  error %  model swing V")
    for band in BANDS:
        error = (centre[band] - core[band]) / core[band] * 100
        print(f"{band:4d}  {centre[band] / 1e9:9.3f}  {core[band] / 1e9:8.3f}  {error:7.2f}  "
              f"{amplitude[band, CENTRE_MV]:.3f}")
    print("tail current at codes 0 to 3: " + ", ".join(f"{tail_currents[code] * 1e3:.2f} mA" for code in TAIL_CODES))
    rising = falling_steps(centre)
    if rising:
        print(f"the model's 0.6 V frequency does not fall with the band code at codes {rising}, "
              "so the band search can diverge")
    else:
        print("the model's 0.6 V frequency falls with the band code at every step")
    try:
        worst, band = frequency_error_pct(centre, core)
        margin = search_margin_hz(table, final)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"worst error in band {band}; the search on the model ends on band {final}")
    print(f"freq_error_pct = {worst:.3f}")
    print(f"search_margin_mhz = {margin / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
