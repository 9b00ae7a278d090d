"""Simulate the whole stage at typical: power-up, calibration and held samples."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from kettle_trim import ngspice

DECK = ngspice.ROOT / "benches" / "cal.sp"
VVP = ngspice.ROOT / "build" / "rtl" / "cal_seq_cosim.vvp"
OUT = ngspice.ROOT / "build" / "run"
SIGNALS = ["vout", "vin", "agnd", "v(done_a)", "v(cal_int_a)", "v(sign_a)",
           "v(mag4_a)", "v(mag3_a)", "v(mag2_a)", "v(mag1_a)", "v(mag0_a)", "v(round_a)"]


def log(text=""):
    print(text, flush=True)


def stage_deck(corner):
    """Return the cal bench with the kit header, absolute includes and a waveform dump."""
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT/spice/", f"{ngspice.ROOT / 'spice'}/")
    body = body.replace('sim_args=["$ROOT/build/rtl/cal_seq_cosim.vvp"]', 'sim_args=["cal_seq_cosim.vvp"]')
    if "$ROOT" in body:
        raise RuntimeError("the cal bench names $ROOT where it cannot be resolved")
    # the cal bench's own truncation tolerance; its charge tolerance comes with its body
    tolerances = re.findall(r"^set xtrtol=\S+$", body, flags=re.M)
    if len(tolerances) != 1:
        raise RuntimeError("the cal bench sets no single xtrtol for the stage run to take")
    control = (".control\nsave " + " ".join(SIGNALS) + "\n" + tolerances[0] + "\nrun\n"
               "wrdata stage.txt " + " ".join(SIGNALS) + "\n.endc\n.end\n")
    body = re.sub(r"\.control.*", control, body, flags=re.S)
    levels = ngspice.ROOT / "benches" / "levels.param"
    return "\n".join([title, ngspice.header(corner), f".include {levels}", f".include {ngspice.CELLS}", body])


def read_waveforms(path):
    """Return time and the signals of a wrdata file with one scale column per signal."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise ValueError(f"{path}: expected {2 * len(SIGNALS)} columns")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def done_time(time, signals, supply):
    """Return the time of the first rising edge of done, through half the supply."""
    high = signals["v(done_a)"] > supply / 2
    rising = np.flatnonzero(~high[:-1] & high[1:])
    if len(rising) == 0:
        raise RuntimeError("done never rose, so calibration did not finish")
    return time[rising[0] + 1]


def held_samples(time, signals, supply):
    """Return the held samples 100 ns before each phi2 falling edge once done has risen.

    The input is the one that was sampled 5 us earlier, when S1 opened.
    """
    instants = np.arange(29.8e-6, time[-1], 10e-6)
    instants = instants[instants > done_time(time, signals, supply)]
    if len(instants) == 0:
        raise RuntimeError("the run ends before the first held sample after calibration")
    return instants, np.interp(instants, time, signals["vout"]), np.interp(instants - 5e-6, time, signals["vin"])


def trim_code(signals, supply):
    """Return the trim code against time, with the round bit as half a step on the chosen sign."""
    bits = [signals[f"v(mag{bit}_a)"] > supply / 2 for bit in (4, 3, 2, 1, 0)]
    magnitude = sum(bit * weight for bit, weight in zip(bits, (16, 8, 4, 2, 1)))
    magnitude = magnitude + 0.5 * (signals["v(round_a)"] > supply / 2)
    return np.where(signals["v(sign_a)"] > supply / 2, magnitude, -magnitude)


def plot(time, signals, supply, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    instants, held, sampled = held_samples(time, signals, supply)
    code = trim_code(signals, supply)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
    upper.plot(time * 1e6, signals["vout"], lw=0.6, label="vout")
    upper.plot(instants * 1e6, held, "o", ms=6, mfc="none", label="held sample after done")
    upper.plot(instants * 1e6, sampled, "x", ms=4, label="input at sampling")
    upper.set_ylabel("V")
    upper.set_title("Whole stage at typical, schematic: calibration, then held samples")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.step(time * 1e6, code, where="post", label="trim code, round as half a step")
    lower.plot(time * 1e6, signals["v(done_a)"] / supply * 10, lw=0.8, label="done (x10)")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("code")
    lower.legend(loc="upper left", fontsize=8)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    if not VVP.is_file():
        raise FileNotFoundError(f"{VVP} is missing, run make rtl first")

    corner = ngspice.corners()[args.corner]
    folder = args.out / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "cal_seq_cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)

    log(f"run: simulating the stage at {args.corner}, about three minutes on one core")
    ngspice.run(stage_deck(corner), folder, timeout=1800)
    time, signals = read_waveforms(folder / "stage.txt")
    plot(time, signals, corner["vdd"], folder / "stage.png")
    log(f"run: wrote {folder / 'stage.png'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"run: {error}", file=sys.stderr)
        sys.exit(1)
