"""Mismatch records of calibration, the hold loop and the trim margin, outside CI."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kettle_trim.toml"
CROSSINGS = "benches/crossings/crossings.toml"
OUT = ROOT / "build" / "mismatch"
DOC = ROOT / "doc" / "mismatch.md"
PICTURE = ROOT / "doc" / "mismatch.png"
CORNERS = ["typical", "slow_cold", "fast_hot"]
SAMPLES = 32
HOLD_SAMPLES = 16
HOLD_FIGURES = ["pm_deg", "pm_code0_deg", "pm_plus31_deg", "pm_minus31_deg"]
TRIM_FIGURES = ["trim_offset_mv", "trim_margin_mv"]
LIMIT_MV = 2.0
FIGURES = ["offset_signed_mv", "offset_mv", "gate_settle_pct", "x_threshold_mv", "decision_errors",
           "decision_time_ns", "undecided_trials"]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def named(log, names, required):
    """Return the figures of a run log that are in names, or raise if one of required is missing."""
    found = {}
    for text in Path(log).read_text().splitlines():
        match = LINE.match(text)
        if match and match.group(1) in names:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{log}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise ValueError(f"{log}: {', '.join(missing)} not printed")
    return found


def figures(log):
    """Return the named figures that one cal run printed, or raise if the run gave no offset."""
    return named(log, FIGURES, ["offset_mv", "offset_signed_mv"])


def least(draws, name):
    """Return the least value of a figure over the draws that ran, with its draw number from 1."""
    ran = [(draw[name], number) for number, draw in enumerate(draws, 1) if draw is not None]
    if not ran:
        raise ValueError(f"no draw gave {name}")
    return min(ran)


def summarise(draws, limit=LIMIT_MV):
    """Return count, worst magnitude, signed mean and sigma, and misses of a corner's draws.

    A failed draw is a miss. The mean and sigma are those of the signed offset, so a shift common to
    every draw shows as a mean away from zero.
    """
    ran = [draw for draw in draws if draw is not None]
    failed = sum(draw is None for draw in draws)
    if not ran:
        raise ValueError("no draw gave an offset")
    magnitudes = [draw["offset_mv"] for draw in ran]
    signed = [draw["offset_signed_mv"] for draw in ran]
    mean = sum(signed) / len(signed)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in signed) / len(signed))
    return {"count": len(draws), "worst_mv": max(magnitudes), "mean_mv": mean, "sigma_mv": sigma,
            "least_mv": min(signed), "greatest_mv": max(signed),
            "over_limit": sum(value > limit for value in magnitudes), "failed": failed}


def collect(corner, folder=None, read=figures, samples=SAMPLES):
    """Return the figures of every draw in a bench's run folder, None for a draw that gave none."""
    folder = folder or OUT / "spec" / "cal"
    draws = []
    for sample in range(1, samples + 1):
        log = folder / f"{corner}_sample_{sample}" / "run.log"
        try:
            draws.append(read(log))
        except (OSError, ValueError) as error:
            print(f"mismatch: {corner} draw {sample}: {error}", flush=True)
            draws.append(None)
    return draws


def simulate(command, out):
    """Run one signoff sim command into out, logging beside it, and return its exit status."""
    command = command + ["-j", os.environ.get("CORES", "8"), "--out", str(out.relative_to(ROOT))]
    print("mismatch: " + " ".join(command), flush=True)
    out.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"mismatch: signoff exited with {status}", flush=True)
    return status


def hold_section():
    """Return the record lines and the misses of the hold loop over the code range.

    signoff's own exit status judges the nominal rows too, so a miss here is a draw under the limit or a draw
    that gave no figure.
    """
    lines = ["", "## Hold loop over the trim code", "",
             f"hold_loop prints the margin at code 0 and at both full scales, and its figure pm_deg is the least of",
             f"the three. It was run at 1 pF on {HOLD_SAMPLES} draws at slow_cold (`signoff sim {CONFIG} hold_loop",
             f"--corner slow_cold --at cload=1p --samples {HOLD_SAMPLES}`) and at sf, -20 C, 0.75 V (the same with",
             f"`{CROSSINGS}` and `--corner sf_cold`). The limit is the specification's 50 degrees.", "",
             "| Corner | Draws | Least over the codes (deg) | At code 0 | At +31 | At -31 | Under 50 deg | Failed runs |",
             "|---|---|---|---|---|---|---|---|"]
    misses = 0
    for corner, config in (("slow_cold", CONFIG), ("sf_cold", CROSSINGS)):
        out = ROOT / "build" / f"mismatch_hold_{corner}"
        simulate(["signoff", "sim", config, "hold_loop", "--corner", corner, "--at", "cload=1p",
                  "--samples", str(HOLD_SAMPLES)], out)
        read = lambda log: named(log, HOLD_FIGURES, HOLD_FIGURES)
        draws = collect(f"{corner}_cload_1p", out / "spec" / "hold_loop", read, HOLD_SAMPLES)
        worst, draw = least(draws, "pm_deg")
        cells = [f"{least(draws, name)[0]:.1f}" for name in HOLD_FIGURES[1:]]
        under = sum(entry is not None and entry["pm_deg"] < 50 for entry in draws)
        failed = sum(entry is None for entry in draws)
        misses += under + failed
        lines.append(f"| {corner} | {len(draws)} | {worst:.1f} (draw {draw}) | {' | '.join(cells)} | {under} | {failed} |")
    return lines, misses


def trim_section():
    """Return the record lines and the misses of the trim's margin over the offset at the skewed crossings."""
    corners = ["fs_cold", "sf_cold", "fs_hot", "sf_hot"]
    out = ROOT / "build" / "mismatch_trim"
    simulate(["signoff", "sim", CROSSINGS, "trim", "--corner", ",".join(corners), "--samples", str(HOLD_SAMPLES)], out)
    lines = ["", "## Trim margin at the skewed crossings", "",
             "The trim bench prints the untrimmed offset at x and the margin of the reach toward the side that",
             f"corrects it. It was run on {HOLD_SAMPLES} draws at fs and sf, -20 C and 85 C, 0.75 V (`signoff sim",
             f"{CROSSINGS} trim --corner {','.join(corners)} --samples {HOLD_SAMPLES}`). A negative margin leaves the",
             "offset beyond the reach.", "",
             "| Corner | Draws | Untrimmed offset at x (mV) | Its sigma (mV) | Least margin (mV) | Mean margin (mV) | Beyond the reach | Failed runs |",
             "|---|---|---|---|---|---|---|---|"]
    misses = 0
    for corner in corners:
        read = lambda log: named(log, TRIM_FIGURES, TRIM_FIGURES)
        draws = collect(corner, out / "spec" / "trim", read, HOLD_SAMPLES)
        ran = [entry for entry in draws if entry is not None]
        offsets = [entry["trim_offset_mv"] for entry in ran]
        margins = [entry["trim_margin_mv"] for entry in ran]
        worst, draw = least(draws, "trim_margin_mv")
        mean = sum(offsets) / len(offsets)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / len(offsets))
        beyond = sum(value < 0 for value in margins)
        failed = len(draws) - len(ran)
        misses += beyond + failed
        lines.append(f"| {corner} | {len(draws)} | {min(offsets):+.1f} to {max(offsets):+.1f} | {sigma:.1f} | "
                     f"{worst:.1f} (draw {draw}) | {sum(margins) / len(margins):.1f} | {beyond} | {failed} |")
    return lines, misses


def picture(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    bins = [step * 0.2 - 2.4 for step in range(25)]
    for corner in CORNERS:
        values = [draw["offset_signed_mv"] for draw in results[corner] if draw is not None]
        axes.hist(values, bins=bins, histtype="step", linewidth=1.5, label=corner)
    for edge in (-LIMIT_MV, LIMIT_MV):
        axes.axvline(edge, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("held offset after calibration (mV)")
    axes.set_ylabel("draws")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PICTURE)
    print(f"mismatch: wrote {PICTURE.relative_to(ROOT)}", flush=True)


def main():
    status = simulate(["signoff", "sim", CONFIG, "cal", "--samples", str(SAMPLES)], OUT)

    # summarise and record
    results = {corner: collect(corner) for corner in CORNERS}
    lines = ["# Offset after calibration over mismatch", "",
             "This file and doc/mismatch.png are written by `make mismatch` (kettle_trim/mismatch.py), which runs",
             f"the cal bench with `signoff sim {CONFIG} cal --samples {SAMPLES}` at each corner, on the extracted",
             "OTA core and the other blocks' schematics. The draws are signoff's fixed seeds 1 to 32. The limit is",
             f"the specification's {LIMIT_MV:g} mV, and a draw that gave no figure counts as a miss.", "",
             "The mean, sigma and range are those of the signed offset, the worst is the largest magnitude.", "",
             "| Corner | Draws | Worst (mV) | Mean (mV) | Sigma (mV) | Least to greatest (mV) | Over the limit | Failed runs |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        row = summarise(results[corner])
        lines.append(f"| {corner} | {row['count']} | {row['worst_mv']:.2f} | {row['mean_mv']:+.2f} | "
                     f"{row['sigma_mv']:.2f} | {row['least_mv']:+.2f} to {row['greatest_mv']:+.2f} | "
                     f"{row['over_limit']} | {row['failed']} |")
    lines += ["", "Worst figures of the calibration's own checks over every draw that ran:", "",
              "| Corner | Unit gate settling at a strobe (% of a step) | Decision threshold at x (mV) | Wrong decisions "
              "| Longest decision (ns) | Trials left undecided |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        ran = [draw for draw in results[corner] if draw is not None]
        settle = max(draw.get("gate_settle_pct", math.nan) for draw in ran)
        threshold = max((abs(draw["x_threshold_mv"]) for draw in ran if "x_threshold_mv" in draw), default=math.nan)
        wrong = sum(draw.get("decision_errors", 0) for draw in ran)
        longest = max(draw.get("decision_time_ns", math.nan) for draw in ran)
        undecided = sum(draw.get("undecided_trials", 0) for draw in ran)
        lines.append(f"| {corner} | {settle:.2f} | {threshold:.2f} | {wrong:g} | {longest:.0f} | {undecided:g} |")
    lines += ["", "The gate figure compares each unit gate with the tap that it is switched to at the strobe, so the",
              "string's own mismatch does not count as settling error. A trial is left undecided when the",
              "comparator's latch stays balanced until phi1 rises, and the logic then keeps the previous decision.", "",
              "![Held offset after calibration over the mismatch draws](mismatch.png)"]
    hold_lines, hold_misses = hold_section()
    trim_lines, trim_misses = trim_section()
    DOC.write_text("\n".join(lines + hold_lines + trim_lines + [""]))
    print(f"mismatch: wrote {DOC.relative_to(ROOT)}", flush=True)
    picture(results)
    if status != 0 or hold_misses or trim_misses or any(draw is None for draws in results.values() for draw in draws):
        sys.exit(1)


if __name__ == "__main__":
    main()
