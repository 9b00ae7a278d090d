"""Run ngspice decks on SG13G2 outside signoff, one thread and one folder a run."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kettle_trim.limits.toml"
KIT_PATHS = {
    "PDK": (),
    "MODELS": ("libs.tech", "ngspice", "models"),
    "OSDI": ("libs.tech", "ngspice", "osdi"),
    "CELLS": ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"),
}

_CORNER_SECTIONS = {
    "res": {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"},
    "cap": {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"},
}


def kit():
    """Return the SG13G2 folder under $PDK_ROOT, raising RuntimeError when it cannot be found."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise RuntimeError(f"{path} is missing, so the IHP SG13G2 kit cannot be found")
    return path


def kit_path(name):
    """Return one of the kit paths in KIT_PATHS (PDK, MODELS, OSDI or CELLS)."""
    return kit().joinpath(*KIT_PATHS[name])


def __getattr__(name):
    # Kit paths resolve on first use, so that parsing and deck-free code run without the kit.
    if name in KIT_PATHS:
        return kit_path(name)
    raise AttributeError(f"module {__name__} has no attribute {name}")


def corners():
    """Return the locked corners by name, as dictionaries."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, mismatch=False):
    """Return the model, temperature and supply lines for one corner."""
    suffix = "_mismatch" if mismatch else ""
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    models = kit_path("MODELS")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{suffix}",
        f".lib {models}/cornerRES.lib {_CORNER_SECTIONS['res'][res]}{suffix}",
        f".lib {models}/cornerCAP.lib {_CORNER_SECTIONS['cap'][cap]}{suffix}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".options method=gear reltol=1e-4 chgtol=1e-13",
    ])


def spiceinit():
    """Return the start-up file: one thread and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    osdi = kit_path("OSDI")
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / model}")
    return "\n".join(lines) + "\n"


def run(deck, folder, timeout=600, name="run", init=True):
    """Write a deck into its own folder, run ngspice there and return its log.

    init writes the kit's start-up file into the folder; a command bench under signoff passes
    False, because signoff's own start-up file is already in force. timeout=None leaves the
    limit to the caller. A non-zero exit, a time-out or an error line in the log raises
    RuntimeError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    if init:
        (folder / ".spiceinit").write_text(spiceinit())
        env["HOME"] = str(folder)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"ngspice timed out in {folder}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice failed on {folder / name}.sp: {reason}")
    return log


def mos(name, kind, drain, gate, source, w_um, l_um, bulk=None, diffusion_um=0.34):
    """Return one single-finger sg13_lv instance with its junction areas and perimeters."""
    area = w_um * diffusion_um
    perimeter = 2 * (w_um + diffusion_um)
    return (f"{name} {drain} {gate} {source} {bulk or source} sg13_lv_{kind} "
            f"w={w_um:.6g}u l={l_um:.6g}u as={area:.6g}p ad={area:.6g}p "
            f"ps={perimeter:.6g}u pd={perimeter:.6g}u")


PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(log):
    """Return the lines of a log that hold exactly 'name = number', as a dictionary."""
    return {match.group(1): float(match.group(2)) for line in log.splitlines() if (match := PRINTED.match(line))}


def figures(log):
    """Collect 'name = number' lines of a log into a dictionary."""
    values = {}
    for line in log.splitlines():
        name, sep, value = line.partition("=")
        if not sep:
            continue
        name = name.strip()
        try:
            values[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return values
