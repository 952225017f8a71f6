"""Size the start-up kick from .noise: the seeded PWL current that gives the tank its thermal noise."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from tools import kitsim  # noqa: E402
from vcomeas import read_wrdata  # noqa: E402

# tank near mid band: line and rails, each block's capacitance a side at its tap
# (doc/blocks/tank.md at tt, bank at code 4, varactor at 0.6 V), and a
# differential loss of 150 ohm across the pair for a Q near 8 at 77 GHz
TAP_CAPACITANCE = {"bank": "75f", "pair": "76f", "varactor": "64f", "buffer": "11f"}
PARALLEL_LOSS = "150"
STEP_S = 1e-12


def total_noise_volts(log):
    match = re.search(r"onoise_total\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise kitsim.SimError("no onoise_total in the .noise log")
    return float(match.group(1))


def main():
    folder = ROOT / "build" / "blocks" / "kick"
    taps = "\n".join(f"c{tap}p {tap}p 0 {value}\nc{tap}n {tap}n 0 {value}" for tap, value in TAP_CAPACITANCE.items())
    tank = f"""* tank noise
.include {ROOT}/build/tank_line.sp
.include {ROOT}/build/tank_bus.sp
xline linep linen 0 tank_line
xbus linep linen tp tn bankp bankn varactorp varactorn bufferp buffern tank_bus
{taps.replace("cpairp pairp", "cpairp tp").replace("cpairn pairn", "cpairn tn")}
rloss tp tn {PARALLEL_LOSS}
"""
    noise = tank + """iin 0 tp dc 0 ac 1
.control
noise v(tp,tn) iin dec 200 1g 1t
setplot noise2
print onoise_total
.endc
.end
"""
    log = kitsim.run(noise, folder, name="noise")
    volts = total_noise_volts(log)

    transfer = tank + """iin tn tp dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac lin 20000 1g 400g
let z2 = mag(v(tp)-v(tn))^2
wrdata transfer.dat z2
.endc
.end
"""
    kitsim.run(transfer, folder, name="transfer")
    data = read_wrdata(folder / "transfer.dat", columns=2)
    frequency = data[:, 0]
    z2 = data[:, 1]
    integral = float(np.sum(0.5 * (z2[1:] + z2[:-1]) * np.diff(frequency)))

    # one-sided density of linearly interpolated white samples is 2 sigma^2 dt
    density = volts ** 2 / integral
    sigma = np.sqrt(density / (2 * STEP_S))
    print(f"tank noise {volts * 1e3:.3f} mV rms from .noise, 1 to 1000 GHz")
    print(f"current density {density:.3e} A^2/Hz, kick rms {sigma * 1e6:.2f} uA at {STEP_S * 1e12:.0f} ps steps")


if __name__ == "__main__":
    main()
