"""Converter CMRR against the input common mode."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/model/dev.toml"
CORNER = "typical"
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
    return ["signoff", "sim", CONFIG, "cmrr", "--corner", CORNER, "--at", f"converter={converters}",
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


def run_log(converter):
    folder = RUNS / "spec" / "cmrr" / f"{CORNER}_converter_{float(converter)}"
    return folder / "run.log"


def picture(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for converter, (points, _) in results.items():
        axes.plot([point["level_v"] for point in points], [point["cmrr_db"] for point in points],
                  marker="o", label=CONVERTERS[converter])
    axes.set_xlabel("input common mode (V), AGND at mid-supply")
    axes.set_ylabel("CMRR at 10 Hz (dB)")
    axes.set_title("Converter CMRR, schematic, typical", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PICTURE)
    log(f"wrote {PICTURE.relative_to(ROOT)}")


def document(results):
    shell = " ".join(command())
    super_points, super_summary = results[1]
    conventional_points, conventional_summary = results[0]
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
        "You run `python3 -m kettle_trim.cmrr`, which calls",
        "",
        f"    {shell}",
        "",
        "and writes this page and cmrr.png from the two run logs. Both converters are schematic netlists at the",
        "typical corner (tt, 0.8 V, 27 C). The conventional core is benches/cmrr/ota_conventional.spice, which",
        "differs from the OTA core only in its converter (benches/cmrr/conventional_diode.spice).",
        "",
        "## Testbench",
        "",
        "The inputs inm and inp move together from 0.3 to 0.5 V in 25 mV steps, while AGND stays at",
        "mid-supply through 1 kohm. AGND is held because in the stage it is a fixed reference for the aux",
        "amplifier and the trim units, and it does not follow the inputs. A sweep that moved it would shift those",
        "biases as well, and the figure would no longer isolate the converter.",
        "The trim DAC is off (code 0) and the reset switches are open. A DC servo on inm holds the output near",
        "mid-supply through 1 GH and opens above 1 mHz, as in the openloop bench. Its gain is 1, so the output",
        "sits off mid-supply by the input offset, which the table lists. The load is 2 pF of cap_cmim.",
        "",
        "At each level the bench runs two AC analyses at 10 Hz: 0.5 V on inm against -0.5 V on inp for the",
        "differential gain, and 1 V on both for the common-mode gain. CMRR is their ratio in dB.",
        "",
        "## Results",
        "",
        "| Common mode (V) | Super diode CMRR (dB) | Conventional CMRR (dB) | Super diode output from mid (mV) | Conventional output from mid (mV) |",
        "|---|---|---|---|---|",
    ]
    for super_point, conventional_point in zip(super_points, conventional_points):
        lines.append(f"| {super_point['level_v']:.3f} | {super_point['cmrr_db']:.1f} | "
                     f"{conventional_point['cmrr_db']:.1f} | {super_point['out_error_mv']:.1f} | "
                     f"{conventional_point['out_error_mv']:.1f} |")
    lines += [
        "",
        f"At mid-supply the super diode gives {super_summary['mid_db']:.1f} dB and the conventional converter",
        f"{conventional_summary['mid_db']:.1f} dB. Over the range the worst figures are"
        f" {super_summary['worst_db']:.1f} dB at {super_summary['worst_level_v']:.3f} V",
        f"and {conventional_summary['worst_db']:.1f} dB at {conventional_summary['worst_level_v']:.3f} V."
        " The output offset moves with the common mode by"
        f" {span(conventional_points):.1f} mV for the conventional converter and by {span(super_points):.1f} mV"
        " for the super diode.",
        "The sharp peaks of the super diode are levels where its small common-mode gain dips through a null.",
        "",
        "![CMRR against input common mode, schematic, typical](cmrr.png)",
        "",
        "Only the typical corner was run. Mismatch is not included, so these figures are the systematic",
        "rejection of each converter.",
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

    # read both runs
    results = {}
    for converter, name in CONVERTERS.items():
        points, summary = read(run_log(converter))
        results[converter] = (points, summary)
        log(f"{name}: cmrr_mid_db = {summary['mid_db']:.2f}, low end {summary['low_db']:.2f}, "
            f"high end {summary['high_db']:.2f}, worst {summary['worst_db']:.2f} at {summary['worst_level_v']:.3f} V")
    levels = [[point["level_v"] for point in results[converter][0]] for converter in CONVERTERS]
    if any(abs(a - b) > 1e-6 for a, b in zip(*levels)) or len(levels[0]) != len(levels[1]):
        raise ValueError("the two runs swept different common-mode levels")

    document(results)
    picture(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
