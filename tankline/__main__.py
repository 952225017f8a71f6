import argparse
import shlex
import sys

from .closed_form import LineError, check_positive
from .design import BUFFER_STUBS, TankBus, TankLine, tank_summary
from .spice import generated_banner, subcircuit, write_text


def tank_text(arguments, command):
    length = None
    if arguments.length_um is not None:
        length = check_positive("length", arguments.length_um, " um") * 1e-6
    tank = TankLine(sections=arguments.sections, length=length)
    fit = check_positive("fit frequency", arguments.fit_ghz, " GHz") * 1e9

    length = tank.solved_length()
    loss = tank.loss()
    ladder = tank.ladder(fit)
    points = [f"{f / 1e9:g} GHz {tank.leq(f) * 1e12:.2f} pH" for f in (73.8e9, 79.5e9, 85.6e9)]
    notes = [
        f"Shorted S-CPS tank line, Zc {tank.zc:g} ohm, eps_eff {tank.eps_eff:g}, "
        f"length {length * 1e6:.3f} um, {ladder.sections} sections.",
        f"Leq from Zc tan(beta l)/omega: {', '.join(points)}.",
        f"Loss {loss.alpha_dc_db_mm:.4f} + {loss.alpha_f_db_mm:.4f} sqrt(f/{loss.f0 / 1e9:g} GHz) dB/mm, "
        f"{float(loss.db_per_mm(fit)):.3f} dB/mm at {fit / 1e9:g} GHz.",
        "R and G are fixed at that frequency because a lumped ladder can't follow the sqrt(f) loss,",
        "so Q is right there only. Loss is split evenly between R and G to keep Zc real.",
        "There is no temperature coefficient, so the ladder is the same at every corner.",
    ]
    lines = [generated_banner(command), *[f"* {note}" for note in notes], ""]
    lines += subcircuit(ladder, "tank_line")
    return "\n".join(lines) + "\n"


def bus_text(arguments, command):
    fit = check_positive("fit frequency", arguments.fit_ghz, " GHz") * 1e9
    bus = TankBus()
    ladders = bus.ladders(fit)
    lengths = ", ".join(f"{tap} {length * 1e6:g} um" for tap, length in bus.segments)
    lines = [
        generated_banner(command),
        f"* Tank rails, {bus.width * 1e6:g} um strips {bus.gap * 1e6:g} um apart, Zc {bus.zc():.1f} ohm, "
        f"eps_eff {bus.eps_eff:g}, loss as the tank line.",
        f"* Rail before each tap, from the line's open end: {lengths}.",
        "",
    ]
    for tap, ladder in ladders:
        lines += subcircuit(ladder, f"tank_bus_{tap}")
        lines.append("")
    # vco_top wires the taps by name, so the port order stays fixed whatever the floorplan order
    ports = ["line_p", "line_n"] + [f"{tap}_{side}" for tap in TankBus.PORTS for side in ("p", "n")]
    lines.append(f".subckt tank_bus {' '.join(ports)}")
    near = ("line_p", "line_n")
    for tap in bus.taps():
        lines.append(f"x{tap} {near[0]} {near[1]} {tap}_p {tap}_n tank_bus_{tap}")
        near = (f"{tap}_p", f"{tap}_n")
    lines.append(".ends tank_bus")
    return "\n".join(lines) + "\n"


def stubs_text(arguments, command):
    fit = check_positive("fit frequency", arguments.fit_ghz, " GHz") * 1e9
    lines = [generated_banner(command),
             f"* Buffer matching lines. Loss is fixed R and G fitted at {fit / 1e9:g} GHz.", ""]
    for stub in BUFFER_STUBS:
        ladder = stub.ladder(fit)
        lines += subcircuit(ladder, stub.name, comments=[
            f"{stub.end} line, Zc {stub.zc:g} ohm, eps_eff {stub.eps_eff:g}, "
            f"length {stub.length * 1e6:g} um, {stub.sections} sections",
        ])
        lines.append("")
    return "\n".join(lines)


def table_text(arguments):
    tank = TankLine()
    frequencies = [check_positive("frequency", value, " GHz") * 1e9 for value in arguments.ghz]
    lines = [
        "| Frequency (GHz) | Leq, closed form (pH) | Leq, ladder (pH) | Q, closed form | Q, ladder |",
        "|---|---|---|---|---|",
    ]
    for row in tank_summary(tank, frequencies):
        lines.append(
            f"| {row['frequency'] / 1e9:g} | {row['leq'] * 1e12:.2f} | {row['leq_ladder'] * 1e12:.2f} "
            f"| {row['q']:.2f} | {row['q_ladder']:.2f} |"
        )
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m tankline")
    commands = parser.add_subparsers(dest="command", required=True)

    tank = commands.add_parser("tank", help="write .subckt tank_line ta tb ct")
    tank.add_argument("output")
    tank.add_argument("--sections", type=int, default=TankLine.sections)
    tank.add_argument("--length-um", type=float, help="fixed length in place of the solved one")
    tank.add_argument("--fit-ghz", type=float, default=77.0)

    stubs = commands.add_parser("stubs", help="write the buffer's matching lines")
    stubs.add_argument("output")
    stubs.add_argument("--fit-ghz", type=float, default=77.0)

    bus = commands.add_parser("bus", help="write .subckt tank_bus, the rails from the line to each block")
    bus.add_argument("output")
    bus.add_argument("--fit-ghz", type=float, default=77.0)

    table = commands.add_parser("table", help="print Leq and Q of the tank line as a Markdown table")
    table.add_argument("ghz", nargs="*", type=float, default=[73.8, 77.0, 79.5, 85.6])

    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "tankline", *argv])
    try:
        if arguments.command == "table":
            print(table_text(arguments), end="")
            return 0
        build = {"tank": tank_text, "bus": bus_text, "stubs": stubs_text}[arguments.command]
        text = build(arguments, command)
        write_text(arguments.output, text)
    except (LineError, OSError) as error:
        print(f"tankline: {error}", file=sys.stderr)
        return 1
    print(f"tankline: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
