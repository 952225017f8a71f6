import cmath
import importlib.util
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tankline"
sys.path.insert(0, str(ROOT))

from tankline import (  # noqa: E402
    BUFFER_STUBS, PAPER_LOSS, LineError, Loss, OutputError, Stub, TankLine, leq, line_ladder, qeq,
    read_impedance, subcircuit, zin_shorted,
)
from tankline.closed_form import cps_impedance, elliptic_k  # noqa: E402
from tankline.design import TankBus  # noqa: E402
from tankline.ladder import BALANCED, SHORT, SINGLE, THROUGH  # noqa: E402

def load_bench():
    spec = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "tankline", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


# Netlist reader for the written subcircuits

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    assert match, f"unreadable value {text!r}"
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_subcircuits(text):
    circuits = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = circuits.setdefault(words[1], {"ports": words[2:], "elements": []})
        elif words[0].lower() == ".ends":
            current = None
        else:
            assert current is not None, f"element outside a subcircuit: {line}"
            assert words[0][0].lower() in "rlc" and len(words) == 4, f"unexpected line: {line}"
            current["elements"].append((words[0][0].lower(), words[1], words[2], spice_value(words[3])))
    return circuits


def nodal_voltages(elements, ground, injections, frequency):
    """Node voltages for currents injected into nodes, by plain nodal analysis."""
    omega = 2.0 * math.pi * frequency
    names = sorted({node for _, a, b, _ in elements for node in (a, b)} - {ground})
    index = {name: position for position, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)), dtype=complex)
    for kind, a, b, value in elements:
        admittance = {"r": 1.0 / value, "l": 1.0 / (1j * omega * value), "c": 1j * omega * value}[kind]
        for node, other in ((a, b), (b, a)):
            if node != ground:
                matrix[index[node], index[node]] += admittance
                if other != ground:
                    matrix[index[node], index[other]] -= admittance
    currents = np.zeros(len(names), dtype=complex)
    for node, current in injections.items():
        currents[index[node]] += current
    solution = np.linalg.solve(matrix, currents)
    voltages = {name: solution[position] for name, position in index.items()}
    voltages[ground] = 0.0
    return voltages


def tank_impedance(circuit, frequency):
    voltages = nodal_voltages(circuit["elements"], "ct", {"ta": 1.0, "tb": -1.0}, frequency)
    return voltages["ta"] - voltages["tb"]


def relative_error(value, reference):
    return abs(value - reference) / abs(reference)


# Closed form

def test_leq_of_the_paper_lines():
    # Figures from "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar Stripline-Based Inductor",
    # Section III.A: Zc 50 ohm, l 100 um, 80 GHz
    assert leq(50.0, 4.0, 100e-6, 80e9) * 1e12 == pytest.approx(34.6, abs=0.1)
    assert leq(50.0, 9.0, 100e-6, 80e9) * 1e12 == pytest.approx(54.7, abs=0.1)


@pytest.mark.parametrize("eps_eff, q_peak, f_peak_ghz", [(4.0, 49.6, 152.0), (9.0, 57.7, 104.0)])
def test_peak_q_of_the_paper_lines(eps_eff, q_peak, f_peak_ghz):
    # Figures from "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar Stripline-Based Inductor",
    # Section III.A: alpha_DC 0.2 dB/mm, alpha_f 0.4 dB/mm, f0 60 GHz, Zc 50 ohm, l 100 um
    frequencies = np.arange(20e9, 200e9, 10e6)
    q = qeq(eps_eff, 100e-6, frequencies, Loss(0.2, 0.4, 60e9))
    peak = int(np.argmax(q))
    assert q[peak] == pytest.approx(q_peak, abs=0.1)
    assert frequencies[peak] / 1e9 == pytest.approx(f_peak_ghz, abs=2.0)


def test_loss_units():
    # "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar Stripline-Based Inductor",
    # Section III.A: 0.6 dB/mm at 60 GHz
    assert float(PAPER_LOSS.db_per_mm(60e9)) == pytest.approx(0.6)
    assert float(PAPER_LOSS.alpha(60e9)) == pytest.approx(0.6 / 8.685889638 * 1e3, rel=1e-9)
    assert float(PAPER_LOSS.db_per_mm(240e9)) == pytest.approx(1.0)


def test_zin_agrees_with_leq_and_q():
    z = complex(zin_shorted(50.0, 9.0, 100e-6, 80e9, PAPER_LOSS))
    assert z.imag / (2 * math.pi * 80e9) == pytest.approx(leq(50.0, 9.0, 100e-6, 80e9), rel=1e-3)
    assert z.imag / z.real == pytest.approx(float(qeq(9.0, 100e-6, 80e9, PAPER_LOSS)), rel=1e-9)


# Ladder against the closed form

def test_tank_ladder_matches_closed_form():
    tank = TankLine()
    z_ladder = complex(tank.ladder().input_impedance(77e9))
    assert relative_error(z_ladder, complex(tank.zin(77e9))) < 0.02
    assert z_ladder.imag / z_ladder.real == pytest.approx(20.0, abs=0.2)


def test_stub_ladder_matches_closed_form():
    stub = next(stub for stub in BUFFER_STUBS if stub.end == SHORT)
    z_ladder = complex(stub.ladder().input_impedance(77e9))
    z_line = complex(zin_shorted(stub.zc, stub.eps_eff, stub.length, 77e9, stub.loss))
    assert relative_error(z_ladder, z_line) < 0.02


def test_coarse_ladder_misses():
    # A 150 um line at eps_eff 9 is 0.73 rad long at 77 GHz, too long for one section
    z_line = complex(zin_shorted(50.0, 9.0, 150e-6, 77e9, PAPER_LOSS))
    fine = line_ladder(SINGLE, SHORT, 50.0, 9.0, 150e-6, PAPER_LOSS, 77e9, 12)
    coarse = line_ladder(SINGLE, SHORT, 50.0, 9.0, 150e-6, PAPER_LOSS, 77e9, 1)
    assert relative_error(complex(fine.input_impedance(77e9)), z_line) < 0.02
    assert relative_error(complex(coarse.input_impedance(77e9)), z_line) > 0.02


def test_loss_all_in_series_r_misses():
    tank = TankLine()
    ladder = tank.ladder()
    lumped = type(ladder)(ladder.form, ladder.end, ladder.sections, 2 * ladder.resistance,
                          ladder.inductance, ladder.capacitance, 0.0)
    z = complex(lumped.input_impedance(77e9))
    assert relative_error(z, complex(tank.zin(77e9))) > 0.02
    assert z.imag / z.real < 15.0


# The tank line of the design

def test_paper_line_at_eps_14():
    # "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar Stripline-Based Inductor",
    # Section III.C: the 76 ohm S-CPS of 98.4 um gives 107 pH at 80 GHz
    line = TankLine(length=98.4e-6)
    assert float(line.leq(80e9)) * 1e12 == pytest.approx(107.0, abs=1.0)


def test_tank_line_q_and_leq():
    # 21.4 pH at 79.5 GHz with Q 20 at 77 GHz; Leq(f) rises by about 0.2 % over the range
    tank = TankLine()
    assert float(tank.qeq(77e9)) == pytest.approx(20.0, abs=0.2)
    assert float(tank.leq(79.5e9)) * 1e12 == pytest.approx(21.4, abs=0.01)
    assert float(tank.leq(73.8e9)) < float(tank.leq(79.5e9)) < float(tank.leq(85.6e9))
    assert float(tank.leq(85.6e9)) / float(tank.leq(73.8e9)) == pytest.approx(1.002, abs=0.001)


def test_tank_line_solved_size():
    # a short line is nearly its own L: l = Leq c / (Zc sqrt(eps_eff)), 22.6 um, tan() a little shorter
    tank = TankLine()
    short = 21.4e-12 * 299_792_458.0 / (76.0 * math.sqrt(14.0))
    assert tank.solved_length() == pytest.approx(short, rel=0.01)
    assert tank.solved_length() < short
    assert tank.loss().alpha_f_db_mm / tank.loss().alpha_dc_db_mm == pytest.approx(2.0)


# Bad input

BAD_NUMBERS = [0.0, -1.0, math.nan, math.inf, -math.inf]


@pytest.mark.parametrize("length", BAD_NUMBERS)
def test_bad_length(length):
    with pytest.raises(LineError, match="length"):
        leq(50.0, 4.0, length, 80e9)
    with pytest.raises(LineError, match="length"):
        qeq(4.0, length, 80e9, PAPER_LOSS)
    with pytest.raises(LineError, match="length"):
        zin_shorted(50.0, 4.0, length, 80e9, PAPER_LOSS)
    with pytest.raises(LineError, match="length"):
        line_ladder(SINGLE, SHORT, 50.0, 4.0, length, PAPER_LOSS, 77e9, 8)


@pytest.mark.parametrize("frequency", BAD_NUMBERS)
def test_bad_frequency(frequency):
    with pytest.raises(LineError, match="frequency"):
        leq(50.0, 4.0, 100e-6, frequency)
    with pytest.raises(LineError, match="frequency"):
        qeq(4.0, 100e-6, [77e9, frequency], PAPER_LOSS)
    with pytest.raises(LineError, match="frequency"):
        line_ladder(SINGLE, SHORT, 50.0, 4.0, 100e-6, PAPER_LOSS, frequency, 8)


@pytest.mark.parametrize("stretch", [1.0, 1.3])
def test_quarter_wave_is_not_inductive(stretch):
    quarter = 299_792_458.0 / (4 * 80e9 * 2.0)
    with pytest.raises(LineError, match="length.*pi/2"):
        leq(50.0, 4.0, quarter * stretch, 80e9)
    with pytest.raises(LineError, match="length.*pi/2"):
        qeq(4.0, quarter * stretch, 80e9, PAPER_LOSS)
    assert leq(50.0, 4.0, quarter * 0.99, 80e9) > 0


def test_long_shorted_stub_is_refused():
    with pytest.raises(LineError, match="length.*pi/2"):
        Stub("long_stub", SHORT, 600e-6).ladder()
    assert Stub("long_line", THROUGH, 600e-6).ladder().sections == 8


@pytest.mark.parametrize("option, value, word", [
    ("--length-um", "0", "length"),
    ("--length-um", "-86", "length"),
    ("--length-um", "nan", "length"),
    ("--length-um", "inf", "length"),
    ("--length-um", "500", "pi/2"),
    ("--fit-ghz", "0", "frequency"),
    ("--fit-ghz", "nan", "frequency"),
    ("--sections", "0", "sections"),
])
def test_cli_refuses_bad_input(tmp_path, option, value, word):
    output = tmp_path / "tank_line.sp"
    result = run_cli("tank", output, option, value)
    assert result.returncode != 0
    assert word in result.stderr
    assert not output.exists()


# Written SPICE, read back

def test_tank_spice_reads_back(tmp_path):
    output = tmp_path / "tank_line.sp"
    result = run_cli("tank", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    first = text.splitlines()[0]
    assert first.startswith("* Generated by 'python3 -m tankline tank ") and "Do not edit" in first

    circuit = read_subcircuits(text)["tank_line"]
    assert circuit["ports"] == ["ta", "tb", "ct"]
    kinds = [element[0] for element in circuit["elements"]]
    assert kinds.count("l") == 48 and kinds.count("c") == 12

    tank = TankLine()
    for frequency in (73.8e9, 77e9, 85.6e9):
        z_read = tank_impedance(circuit, frequency)
        assert relative_error(z_read, complex(tank.ladder().input_impedance(frequency))) < 1e-6
    z_read = tank_impedance(circuit, 77e9)
    assert relative_error(z_read, complex(tank.zin(77e9))) < 0.02
    assert z_read.imag / z_read.real == pytest.approx(20.0, abs=0.2)


def test_reader_catches_writer_slips():
    tank = TankLine()
    text = "\n".join(subcircuit(tank.ladder(), "tank_line"))
    reference = complex(tank.zin(77e9))

    # inductors a factor of 1000 off, as with pH written as fH
    scaled = re.sub(r"^(l\S+ \S+ \S+ )(\S+)$", lambda m: m.group(1) + str(float(m.group(2)) / 1e3),
                    text, flags=re.MULTILINE)
    assert relative_error(tank_impedance(read_subcircuits(scaled)["tank_line"], 77e9), reference) > 0.5

    # one strip closed to ta instead of ct
    crossed = text.replace("lb12o nb12o ct", "lb12o nb12o ta")
    assert crossed != text
    assert relative_error(tank_impedance(read_subcircuits(crossed)["tank_line"], 77e9), reference) > 0.5


def test_stub_spice_reads_back(tmp_path):
    output = tmp_path / "stubs.sp"
    result = run_cli("stubs", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith("* Generated by 'python3 -m tankline stubs ")
    circuits = read_subcircuits(text)

    for stub in BUFFER_STUBS:
        circuit = circuits[stub.name]
        assert " ".join(circuit["ports"]) == stub.ports()
        ladder = stub.ladder()
        matrix = ladder.abcd(77e9)
        elements = circuit["elements"]
        if stub.end == THROUGH:
            open_end = nodal_voltages(elements, "gnd", {"a": 1.0}, 77e9)["a"]
            assert relative_error(open_end, matrix[0, 0] / matrix[1, 0]) < 1e-6
            shorted = nodal_voltages(elements + [("r", "b", "gnd", 1e-9)], "gnd", {"a": 1.0}, 77e9)["a"]
            assert relative_error(shorted, matrix[0, 1] / matrix[1, 1]) < 1e-6
            line = cmath.tanh((stub.loss.alpha(77e9) + 1j * 2 * math.pi * 77e9 * 2.0 / 299_792_458.0) * stub.length)
            assert relative_error(shorted, stub.zc * line) < 0.02
        else:
            z_read = nodal_voltages(elements, "gnd", {"a": 1.0}, 77e9)["a"]
            assert relative_error(z_read, complex(ladder.input_impedance(77e9))) < 1e-6
            z_line = complex(zin_shorted(stub.zc, stub.eps_eff, stub.length, 77e9, stub.loss))
            assert relative_error(z_read, z_line) < 0.02
            assert z_read.imag > 0


def test_open_stub_reads_back():
    stub = Stub("open_stub", "open", 150e-6)
    ladder = stub.ladder()
    circuit = read_subcircuits("\n".join(subcircuit(ladder, stub.name)))[stub.name]
    z_read = nodal_voltages(circuit["elements"], "gnd", {"a": 1.0}, 77e9)["a"]
    assert relative_error(z_read, complex(ladder.input_impedance(77e9))) < 1e-6
    beta_l = 2 * math.pi * 77e9 * 2.0 / 299_792_458.0 * 150e-6
    assert z_read.imag == pytest.approx(-50.0 / math.tan(beta_l), rel=0.02)


# ngspice output of the line bench

def test_read_impedance_good_log():
    z = read_impedance((CASES / "ngspice_good.log").read_text())
    assert z == complex(1.6779738739, 33.564686411)


def test_read_impedance_garbled_log():
    with pytest.raises(OutputError, match="line_z_imag is not a number"):
        read_impedance((CASES / "ngspice_garbled.log").read_text())


def test_read_impedance_missing_values():
    with pytest.raises(OutputError, match="line_z_real is missing"):
        read_impedance((CASES / "ngspice_missing.log").read_text())
    good = (CASES / "ngspice_good.log").read_text()
    with pytest.raises(OutputError, match="line_z_imag is missing"):
        read_impedance(good.split("line_z_imag")[0])
    with pytest.raises(OutputError, match="empty"):
        read_impedance("")


def test_read_impedance_refuses_repeats_and_nan():
    good = (CASES / "ngspice_good.log").read_text()
    with pytest.raises(OutputError, match="2 times"):
        read_impedance(good + "line_z_real = 2.0\n")
    with pytest.raises(OutputError, match="not finite"):
        read_impedance(good.replace("1.6779738739e+00", "nan"))


# The line bench

def test_bench_figures_known_answers():
    bench = load_bench()
    error, q = bench.figures(complex(1.0, 20.0), complex(1.0, 20.0))
    assert error == 0.0 and q == 20.0

    # unequal values in both orders, so a swap of reference and simulation shows
    error, _ = bench.figures(complex(1.0, 10.0), complex(1.0, 20.0))
    assert error == pytest.approx(10.0 / abs(complex(1.0, 20.0)) * 100)
    error, q = bench.figures(complex(1.0, 20.0), complex(1.0, 10.0))
    assert error == pytest.approx(10.0 / abs(complex(1.0, 10.0)) * 100)
    assert q == 20.0

    _, q = bench.figures(complex(2.0, -40.0), complex(1.0, 20.0))
    assert q == -20.0
    with pytest.raises(bench.BenchError):
        bench.figures(complex(-1.0, 20.0), complex(1.0, 20.0))


def test_bench_runs_ngspice(tmp_path, monkeypatch, capsys):
    ladder = tmp_path / "tank_line.sp"
    assert run_cli("tank", ladder).returncode == 0
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)

    assert load_bench().main(ladder) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    names = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)
    assert float(names["z_error_pct"]) < 2.0
    assert 19.6 <= float(names["q_77ghz"]) <= 20.4
    assert (tmp_path / "run" / "line.log").is_file()


def test_bench_fails_without_ladder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert load_bench().main(tmp_path / "absent.sp") == 1
    assert "missing" in capsys.readouterr().err


def test_bench_fails_without_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert load_bench().main(tmp_path / "absent.sp") == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    ladder = tmp_path / "tank_line.sp"
    ladder.write_text(".subckt tank_line ta tb ct\nl1 ta tb 1p\n.ends tank_line\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert load_bench().main(ladder) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_bench_fails_without_ngspice(tmp_path, monkeypatch, capsys):
    ladder = tmp_path / "tank_line.sp"
    assert run_cli("tank", ladder).returncode == 0
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert load_bench().main(ladder) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


# Tank rails

def test_cps_impedance_symmetric_point():
    # k = 1/sqrt(2) makes K(k) = K(k'), so Zc = 120 pi / sqrt(eps_eff)
    gap = 1e-6
    width = (gap * math.sqrt(2.0) - gap) / 2.0
    assert cps_impedance(width, gap, 4.0) == pytest.approx(60.0 * math.pi, rel=1e-9)


def test_cps_impedance_follows_the_gap():
    # a narrower gap lowers Zc, a wider strip too, and Zc falls as 1/sqrt(eps_eff)
    assert cps_impedance(6e-6, 1e-6, 14.0) < cps_impedance(6e-6, 2e-6, 14.0)
    assert cps_impedance(8e-6, 2e-6, 14.0) < cps_impedance(6e-6, 2e-6, 14.0)
    assert cps_impedance(6e-6, 2e-6, 4.0) == pytest.approx(2.0 * cps_impedance(6e-6, 2e-6, 16.0))


def test_elliptic_k_known_values():
    # K(0) = pi/2 in the limit, and K(1/sqrt 2) = 1.854075 (Abramowitz and Stegun, Table 17.1)
    assert elliptic_k(1e-9) == pytest.approx(math.pi / 2.0, rel=1e-9)
    assert elliptic_k(1.0 / math.sqrt(2.0)) == pytest.approx(1.8540747, rel=1e-7)


@pytest.mark.parametrize("modulus", [0.0, 1.0, -0.5, math.nan])
def test_elliptic_k_refuses_bad_modulus(modulus):
    with pytest.raises(LineError):
        elliptic_k(modulus)


def test_through_ladder_matches_line():
    # a balanced through section loaded by a short looks like the shorted line
    bus = TankBus()
    _, ladder = bus.ladders()[2]
    length = dict(bus.segments)["varactor"]
    shorted = line_ladder(BALANCED, SHORT, bus.zc(), bus.eps_eff, length, bus.loss(), 77e9, bus.sections,
                          series_share=1.0)
    matrix = ladder.abcd(77e9)
    assert complex(matrix[0, 1] / matrix[1, 1]) == pytest.approx(complex(shorted.input_impedance(77e9)))
    expected = bus.zc() * math.sqrt(bus.eps_eff) / 299_792_458.0 * length
    assert ladder.inductance * ladder.sections == pytest.approx(expected)


def test_bus_spice_has_every_tap(tmp_path):
    path = tmp_path / "bus.sp"
    result = run_cli("bus", path)
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    header = re.search(r"^\.subckt tank_bus (.*)$", text, re.MULTILINE).group(1).split()
    assert header[:2] == ["line_p", "line_n"]
    assert header[2:] == [f"{tap}_{side}" for tap in TankBus.PORTS for side in ("p", "n")]
    for tap in TankBus().taps():
        assert f".subckt tank_bus_{tap} ta tb fa fb" in text

    # the sections chain in floorplan order from the line's end
    near = "line"
    for tap in TankBus().taps():
        assert re.search(rf"^x{tap} {near}_p {near}_n {tap}_p {tap}_n tank_bus_{tap}$", text, re.MULTILINE)
        near = tap


def test_bus_refuses_bad_length():
    segments = (("bank", 15e-6), ("pair", 0.0), ("varactor", 11.6e-6), ("buffer", 12e-6))
    with pytest.raises(LineError):
        TankBus(segments=segments).ladders()


def test_bus_refuses_missing_tap():
    with pytest.raises(LineError):
        TankBus(segments=(("bank", 15e-6), ("pair", 18e-6), ("buffer", 12e-6))).taps()


def test_bus_loss_is_all_series():
    _, ladder = TankBus().ladders()[0]
    assert ladder.conductance == 0.0
    assert ladder.resistance > 0.0


@pytest.mark.parametrize("share", [-0.1, 1.5, math.nan])
def test_ladder_refuses_bad_share(share):
    with pytest.raises(LineError):
        line_ladder(BALANCED, SHORT, 76.0, 14.0, 20e-6, PAPER_LOSS, 77e9, 4, series_share=share)
