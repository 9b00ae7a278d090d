"""Converter CMRR against the input common mode."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/model/dev.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
OFFSETS_V = (-0.05, 0.0, 0.05)
OUT = ROOT / "build" / "cmrr"
RUNS = OUT / "runs"
DOC = ROOT / "doc" / "cmrr.md"
PICTURE = ROOT / "doc" / "cmrr.png"
CONVERTERS = {1: "super diode", 0: "conventional"}
FIELDS = ("level_v", "out_error_mv", "diff_gain_db", "cm_gain_db", "cmrr_db")
LINE = re.compile(r"^\s*([a-z_]+?)_(\d+)\s*=\s*(\S+)\s*$")
SUMMARY = re.compile(r"^\s*cmrr_mid_db\s*=\s*(\S+)\s*$")
TOLERANCE_DB = 0.01


def log(text):
    print(f"cmrr: {text}", flush=True)


def command():
    converters = ",".join(str(converter) for converter in sorted(CONVERTERS))
    return ["signoff", "sim", CONFIG, "cmrr", "--corner", ",".join(CORNERS), "--at", f"converter={converters}",
            "-j", "2", "--out", str(RUNS.relative_to(ROOT))]


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {text}")
    return value


def curve(text):
    """Return the levels of one cmrr run as dictionaries of FIELDS, in level order.

    Every level from 0 up must give every field, and its CMRR must equal the differential
    gain less the common-mode gain. Anything else raises ValueError.
    """
    levels = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIELDS:
            continue
        name, index, value = match.group(1), int(match.group(2)), match.group(3)
        levels.setdefault(index, {})[name] = number(f"{name}_{index}", value)
    if not levels:
        raise ValueError("no common-mode level was printed")
    if sorted(levels) != list(range(len(levels))):
        raise ValueError(f"levels {sorted(levels)} are not numbered 0 to {len(levels) - 1}")
    points = []
    for index in range(len(levels)):
        missing = [name for name in FIELDS if name not in levels[index]]
        if missing:
            raise ValueError(f"level {index} lacks {', '.join(missing)}")
        point = levels[index]
        expected = point["diff_gain_db"] - point["cm_gain_db"]
        if abs(point["cmrr_db"] - expected) > TOLERANCE_DB:
            raise ValueError(f"level {index}: cmrr_db {point['cmrr_db']:g} is not the differential "
                             f"gain less the common-mode gain ({expected:g})")
        points.append(point)
    steps = [after["level_v"] - before["level_v"] for before, after in zip(points, points[1:])]
    if any(step <= 0 for step in steps):
        raise ValueError("the common-mode levels do not rise with their index")
    return points


def summarise(points):
    """Return CMRR (dB) at the middle level, at both ends and at the worst level."""
    if len(points) % 2 == 0:
        raise ValueError(f"{len(points)} levels have no middle one")
    worst = min(points, key=lambda point: point["cmrr_db"])
    return {
        "mid_db": points[len(points) // 2]["cmrr_db"],
        "mid_level_v": points[len(points) // 2]["level_v"],
        "low_db": points[0]["cmrr_db"],
        "high_db": points[-1]["cmrr_db"],
        "worst_db": worst["cmrr_db"],
        "worst_level_v": worst["level_v"],
    }


def at_offset(points, offset):
    """Return CMRR (dB) at the level offset (V) from the middle one, which the sweep must hold."""
    middle = points[len(points) // 2]["level_v"]
    found = [point for point in points if abs(point["level_v"] - middle - offset) < 1e-3]
    if not found:
        raise ValueError(f"no common-mode level at {offset * 1e3:+.0f} mV from {middle:.3f} V")
    return found[0]["cmrr_db"]


def span(points):
    """Return how far the output offset moves over the levels, in mV."""
    offsets = [point["out_error_mv"] for point in points]
    return max(offsets) - min(offsets)


def read(path):
    """Return the curve and summary of one run log, checked against the mid figure it printed."""
    text = Path(path).read_text()
    points = curve(text)
    summary = summarise(points)
    printed = [SUMMARY.match(line) for line in text.splitlines()]
    printed = [match.group(1) for match in printed if match]
    if not printed:
        raise ValueError(f"{path}: no cmrr_mid_db was printed")
    if abs(number("cmrr_mid_db", printed[-1]) - summary["mid_db"]) > TOLERANCE_DB:
        raise ValueError(f"{path}: cmrr_mid_db {printed[-1]} is not the middle level's CMRR")
    return points, summary


def run_log(corner, converter):
    folder = RUNS / "spec" / "cmrr" / f"{corner}_converter_{float(converter)}"
    return folder / "run.log"


def picture(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(CORNERS), figsize=(9.0, 3.0), dpi=100, sharey=True)
    for axes, corner in zip(panels, CORNERS):
        for converter, name in CONVERTERS.items():
            points, _ = results[corner, converter]
            middle = points[len(points) // 2]["level_v"]
            axes.plot([1e3 * (point["level_v"] - middle) for point in points], [point["cmrr_db"] for point in points],
                      marker="o", markersize=3, label=name)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("common mode from AGND (mV)", fontsize=8)
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("CMRR at 10 Hz (dB)")
    panels[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PICTURE)
    log(f"wrote {PICTURE.relative_to(ROOT)}")


def document(results):
    shell = " ".join(command())
    lines = [
        "# Converter CMRR",
        "",
        "The OTA core turns the pseudo-differential input pair into one output with the super-diode converter.",
        "Its four-inverter aux amplifier holds node a at AGND, so the mirror I2 to I2' copies the current of I1",
        "with equal drain voltages. The conventional inverter converter diode-connects I2 instead, and node a",
        "then moves with the input common mode. This page compares the two with every other device the same.",
        "",
        "## Running it",
        "",
        "You run `make cmrr`, which calls",
        "",
        f"    {shell}",
        "",
        "and writes this page and cmrr.png from the six run logs. Both converters are schematic netlists at the",
        "three sign-off corners. The conventional core is benches/cmrr/ota_conventional.spice, which",
        "differs from the OTA core only in its converter (benches/cmrr/conventional_diode.spice).",
        "",
        "## Testbench",
        "",
        "The inputs inm and inp move together from AGND - 100 mV to AGND + 100 mV in 25 mV steps, while AGND",
        "stays at mid-supply through 1 kohm. AGND is held because in the stage it is a fixed reference for the aux",
        "amplifier and the trim units, and it does not follow the inputs. A sweep that moved it would shift those",
        "biases as well, and the figure would no longer isolate the converter.",
        "The trim DAC is off (code 0) and the reset switches are open. A DC servo on inm holds the output near",
        "mid-supply through 1 GH and opens above 1 mHz, as in the openloop bench. Its gain is 1, so the output",
        "sits off mid-supply by the input offset. The load is 2 pF of cap_cmim.",
        "",
        "At each level the bench runs two AC analyses at 10 Hz: 0.5 V on inm against -0.5 V on inp for the",
        "differential gain, and 1 V on both for the common-mode gain. CMRR is their ratio in dB.",
        "",
        "## Results",
        "",
        "| Corner | Converter | AGND - 50 mV (dB) | AGND (dB) | AGND + 50 mV (dB) | Worst over +-100 mV (dB) | Output offset span (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for converter, name in CONVERTERS.items():
            points, summary = results[corner, converter]
            low, mid, high = (at_offset(points, offset) for offset in OFFSETS_V)
            worst_mv = 1e3 * (summary["worst_level_v"] - summary["mid_level_v"])
            lines.append(f"| {corner} | {name} | {low:.1f} | {mid:.1f} | {high:.1f} | "
                         f"{summary['worst_db']:.1f} at {worst_mv:+.0f} mV | {span(points):.1f} |")
    lines += [
        "",
        "Sharp peaks in the curves are levels where a small common-mode gain dips through a null.",
        "",
        "![CMRR against input common mode, schematic, three corners](cmrr.png)",
        "",
        "Mismatch is not included, so these figures are the systematic rejection of each converter.",
        "",
    ]
    DOC.write_text("\n".join(lines))
    log(f"wrote {DOC.relative_to(ROOT)}")


def main():
    log(" ".join(command()))
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "cmrr.log", "w") as output:
        status = subprocess.run(command(), cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    log(f"signoff exited with {status}")
    if status != 0:
        log(f"see {(OUT / 'cmrr.log').relative_to(ROOT)}")
        return 1

    # read the runs, both converters at each corner
    results = {}
    for corner in CORNERS:
        for converter, name in CONVERTERS.items():
            points, summary = read(run_log(corner, converter))
            results[corner, converter] = (points, summary)
            low, mid, high = (at_offset(points, offset) for offset in OFFSETS_V)
            log(f"{corner}, {name}: cmrr at AGND - 50 mV {low:.2f} dB, at AGND {mid:.2f} dB, "
                f"at AGND + 50 mV {high:.2f} dB, worst {summary['worst_db']:.2f} dB at {summary['worst_level_v']:.3f} V")
        levels = [[point["level_v"] for point in results[corner, converter][0]] for converter in CONVERTERS]
        if len(levels[0]) != len(levels[1]) or any(abs(a - b) > 1e-6 for a, b in zip(*levels)):
            raise ValueError(f"the two runs at {corner} swept different common-mode levels")

    document(results)
    picture(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
