"""Crossings of the specification's ranges, outside CI."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

CORNERS = ["fast_hot_low", "ss_hot", "ff_cold", "sf_cold", "sf_hot", "sf_hot_high", "fs_cold", "fs_hot",
           "mos_slow_passives_fast", "mos_fast_passives_slow"]
LOCKED = ["typical", "slow_cold", "fast_hot"]

# name, benches, corners, levels file, what it shows
RUNS = [
    ("corners", ["openloop", "hold_loop", "diode_loop", "cal", "linearity", "thd", "startup", "trim"], CORNERS,
     "benches/levels.param",
     "Process, supply and temperature crossings, every block in the stage on its nominal draw."),
    ("rail_inputs", ["cal"], LOCKED, "benches/crossings/rail_inputs.param",
     "Inputs at 2% and 98% of the supply in place of 15% and 85% in the cal bench."),
    ("agnd_high", ["cal"], LOCKED, "benches/crossings/agnd_high.param",
     "AGND 10 mV above mid-supply, with the calibration input at AGND."),
    ("agnd_low", ["cal"], LOCKED, "benches/crossings/agnd_low.param",
     "AGND 10 mV below mid-supply, with the calibration input at AGND."),
]


def options():
    """Return the ngspice options that the configuration sets now."""
    with open(ROOT / CONFIG, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def run(name, benches, corners, levels, cores):
    """Run one crossing set and return signoff's exit status."""
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0", "-D", f"levels={levels}",
               "-j", str(cores), "--out", str(folder.relative_to(ROOT))]
    print("crossings: " + " ".join(command), flush=True)
    with open(OUT / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"crossings: {name} exited with {status}", flush=True)
    return status


def table(name):
    """Return signoff's row table of one crossing set, or say that it is missing."""
    path = OUT / name / "spec" / "table.md"
    if not path.is_file():
        return None
    return path.read_text().strip()


def main():
    cores = int(os.environ.get("CORES", "8"))
    OUT.mkdir(parents=True, exist_ok=True)
    sections, failed = [], []

    # run every set, then write the record
    for name, benches, corners, levels, about in RUNS:
        used = options()
        status = run(name, benches, corners, levels, cores)
        rows = table(name)
        if rows is None:
            failed.append(name)
        sections.append((name, benches, corners, about, status, rows, used))
    write(sections)
    if failed:
        print(f"crossings: sets with no row table: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


def write(sections):
    """Write the record of every set."""
    lines = ["# Crossings", "",
             "This file is written by `make crossings` (kettle_trim/crossings.py), which runs the benches below",
             f"with `signoff sim {CONFIG}` on the drawn core's extraction and the other blocks' schematics,",
             "each on its nominal draw. The tables are signoff's own row tables of each run, copied unchanged.",
             "A row's Where column names the crossing corner or the locked corner it was run at. Every row is judged",
             "at every corner of its set, so rows that the specification holds at typical alone (power,",
             "function_typical) also show their figures at the crossings, and signoff exits 1 when they miss there.",
             "Slow and cold at 0.75 V is the locked corner slow_cold, which CI runs, so it is not repeated here.", ""]
    for name, benches, corners, about, status, rows, used in sections:
        lines += [f"## {name}", "", about, "",
                  f"Benches: {', '.join(benches)}. Corners: {', '.join(corners)}. ngspice options: {used}.",
                  f"signoff exit status: {status}.", ""]
        lines += [rows if rows else "No table was written, so every row of this set is unmeasured.", ""]
    DOC.write_text("\n".join(lines))
    print(f"crossings: wrote {DOC.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
