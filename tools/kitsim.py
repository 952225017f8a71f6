"""Corner headers and a one-thread ngspice runner for block runs outside sign-off."""

import os
import pathlib
import shutil
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "baobab_tank.limits.toml"


class SimError(RuntimeError):
    pass


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set")
    models = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerHBT.lib").is_file():
        raise SimError(f"no ihp-sg13g2 ngspice models under {models}")
    return models


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name, mismatch=False):
    """The .lib lines, temperature and parameters of one locked corner."""
    table = corners()
    if corner_name not in table:
        raise SimError(f"unknown corner {corner_name!r}; the lock has {sorted(table)}")
    corner = table[corner_name]
    models = kit_models() / "models"
    process = corner.get("process", "tt")
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* {corner_name}: {process}, res {res}, cap {cap}, hbt {hbt}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def spiceinit():
    models = kit_models()
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {models}/osdi/{name}.osdi")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=1800):
    """Run one deck in batch mode in its own folder and return its log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimError("ngspice is not on PATH")
    result = subprocess.run(
        [ngspice, "-b", deck_path.name],
        cwd=folder, capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower() and "no error" not in log.lower():
        fatal = [line for line in log.splitlines() if "error" in line.lower()]
        if result.returncode != 0 or fatal:
            raise SimError(f"ngspice failed in {folder / name}.sp: " + "; ".join(fatal[:5]))
    return log
