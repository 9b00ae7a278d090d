"""Calibration over 32 fixed-seed mismatch draws at each corner, outside CI."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kettle_trim.toml"
OUT = ROOT / "build" / "mismatch"
DOC = ROOT / "doc" / "mismatch.md"
PICTURE = ROOT / "doc" / "mismatch.png"
CORNERS = ["typical", "slow_cold", "fast_hot"]
SAMPLES = 32
LIMIT_MV = 2.0
FIGURES = ["offset_signed_mv", "offset_mv", "gate_settle_pct", "x_threshold_mv", "decision_errors",
           "decision_time_ns", "undecided_trials"]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(log):
    """Return the named figures that one cal run printed, or raise if the run gave none."""
    found = {}
    for text in Path(log).read_text().splitlines():
        match = LINE.match(text)
        if match and match.group(1) in FIGURES:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{log}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    if "offset_mv" not in found or "offset_signed_mv" not in found:
        raise ValueError(f"{log}: no offset was printed")
    return found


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


def collect(corner):
    """Return the figures of every draw at one corner, None for a draw that gave none."""
    draws = []
    for sample in range(1, SAMPLES + 1):
        log = OUT / "spec" / "cal" / f"{corner}_sample_{sample}" / "run.log"
        try:
            draws.append(figures(log))
        except (OSError, ValueError) as error:
            print(f"mismatch: {corner} draw {sample}: {error}", flush=True)
            draws.append(None)
    return draws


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
    cores = os.environ.get("CORES", "8")
    command = ["signoff", "sim", CONFIG, "cal", "--samples", str(SAMPLES), "-j", cores,
               "--out", str(OUT.relative_to(ROOT))]
    print("mismatch: " + " ".join(command), flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT.parent / "mismatch.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"mismatch: signoff exited with {status}", flush=True)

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
              "![Held offset after calibration over the mismatch draws](mismatch.png)", ""]
    DOC.write_text("\n".join(lines))
    print(f"mismatch: wrote {DOC.relative_to(ROOT)}", flush=True)
    picture(results)
    if status != 0 or any(draw is None for draws in results.values() for draw in draws):
        sys.exit(1)


if __name__ == "__main__":
    main()
