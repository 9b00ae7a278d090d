"""Trim law of the OTA core: held-output shift against the DAC code."""

import argparse
import csv
import math
import numbers
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kettle_trim import ngspice

CORNERS = ("typical", "slow_cold", "fast_hot")
CODES = range(-31, 32)
CASES = [(code, False) for code in CODES] + [(0, True), (-0.5, True)]
OUT = ngspice.ROOT / "build" / "trimstep"


def log(text=""):
    print(text, flush=True)


def code_levels(code, round_on=False):
    """Return the sign, magnitude and round levels as fractions of vdd."""
    sign = 1 if code > 0 or (code == 0 and round_on) else 0
    magnitude = abs(code)
    bits = [(magnitude >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    return sign, bits, int(round_on)


def deck(corner):
    """Return a deck that steps every code on a unity-gain follower."""
    lines = [
        "trim step",
        ngspice.header(corner),
        f".include {ngspice.ROOT / 'spice' / 'ota_core.spice'}",
        "vdd vdd 0 {vdd}",
        "vmid mid 0 {vdd/2}",
        "ragnd mid agnd 1k",
        "vsign sign 0 0",
        *[f"vmag{bit} mag{bit} 0 0" for bit in (4, 3, 2, 1, 0)],
        "vround round 0 0",
        "xdut out agnd agnd out b b vdd 0 vdd sign mag4 mag3 mag2 mag1 mag0 round vdd vdd 0 ota_core",
        "cload out 0 2p",
        ".control",
    ]
    vdd = corner["vdd"]
    cases = list(CASES)
    for index, (code, round_on) in enumerate(cases):
        if code == -0.5:
            sign, bits, round_level = 0, [0] * 5, 1
        else:
            sign, bits, round_level = code_levels(int(code), round_on)
        lines.append(f"alter vsign dc = {sign * vdd}")
        lines.extend(f"alter vmag{bit} dc = {level * vdd}" for bit, level in zip((4, 3, 2, 1, 0), bits))
        lines.append(f"alter vround dc = {round_level * vdd}")
        lines.append("op")
        lines.append(f"let shift_{index} = v(out) - v(agnd)")
        lines.append(f"print shift_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), cases


def run_corner(name, out):
    corner = ngspice.corners()[name]
    text, cases = deck(corner)
    log(f"trim step: running {name}")
    values = ngspice.figures(ngspice.run(text, out / name))
    shifts = []
    for index in range(len(cases)):
        key = f"shift_{index}"
        if key not in values:
            raise RuntimeError(f"{name}: {key} missing from the run")
        shifts.append(values[key])
    return name, cases, shifts


def summarise(name, cases, shifts):
    """Return the steps and ranges of one corner, in mV at the output.

    cases must be CASES in its order, with one finite shift (V) for each.
    Anything else raises ValueError.
    """
    cases, shifts = list(cases), list(shifts)
    if len(cases) != len(shifts):
        raise ValueError(f"{name}: {len(shifts)} shifts for {len(cases)} cases")
    for (code, round_on), shift in zip(cases, shifts):
        if isinstance(shift, bool) or not isinstance(shift, numbers.Real) or not math.isfinite(shift):
            raise ValueError(f"{name}: shift {shift!r} at code {code}, round {int(round_on)}, is not a finite number")
    if cases != CASES:
        present = {code for code, round_on in cases if not round_on}
        missing = [code for code in CODES if code not in present]
        detail = f"codes {missing} missing" if missing else f"{len(cases)} cases, extra or out of order"
        raise ValueError(f"{name}: {detail}, against the {len(CASES)} cases of the trim-step run")
    by_code = {code: shift for (code, round_on), shift in zip(cases, shifts) if not round_on}
    zero = by_code[0]
    source_range = (by_code[31] - zero) * 1e3
    sink_range = (by_code[-31] - zero) * 1e3
    source_steps = [(by_code[code + 1] - by_code[code]) * 1e3 for code in range(0, 31)]
    sink_steps = [(by_code[-code - 1] - by_code[-code]) * 1e3 for code in range(0, 31)]
    round_source = (shifts[-2] - zero) * 1e3
    round_sink = (shifts[-1] - zero) * 1e3
    return {
        "corner": name,
        "offset_code0_mv": zero * 1e3,
        "source_range_mv": source_range,
        "sink_range_mv": sink_range,
        "source_step_mv": source_range / 31,
        "sink_step_mv": sink_range / 31,
        "largest_step_mv": max(max(abs(s) for s in source_steps), max(abs(s) for s in sink_steps)),
        "smallest_step_mv": min(min(abs(s) for s in source_steps), min(abs(s) for s in sink_steps)),
        "round_source_mv": round_source,
        "round_sink_mv": round_sink,
    }


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, cases, shifts in results:
        codes = [code for code, round_on in cases if not round_on]
        values = [(shift - shifts[codes.index(0)]) * 1e3 for (code, round_on), shift in zip(cases, shifts) if not round_on]
        axes.plot(codes, values, marker=".", label=name)
    axes.set_xlabel("trim code (sign 1 positive)")
    axes.set_ylabel("held-output shift from code 0 (mV)")
    axes.set_title("Trim law, schematic, unity-gain follower")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--plot", type=Path, default=ngspice.ROOT / "doc" / "trim_step.png")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda name: run_corner(name, args.out), CORNERS))

    rows = []
    with open(args.out / "trim_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "round", "shift_mv"])
        for name, cases, shifts in results:
            for (code, round_on), shift in zip(cases, shifts):
                writer.writerow([name, code, int(round_on), f"{shift * 1e3:.4f}"])
            rows.append(summarise(name, cases, shifts))

    for row in rows:
        log(" ".join(f"{key} = {value:.4g}" if key != "corner" else f"{key} {value}:" for key, value in row.items()))
    plot(results, args.plot)
    log(f"trim step: wrote {args.out / 'trim_step.csv'} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
