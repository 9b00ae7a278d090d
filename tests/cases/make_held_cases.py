#!/usr/bin/env python3
"""Held-sample cases of the THD tests."""

import argparse
import sys
from pathlib import Path

import numpy as np

LENGTH = 25
OFFSET_V = 0.4
TONES = ((1, 0.28, 0.3), (3, 0.0028, 1.1))
FIRST_S = 2.0095e-5
PERIOD_S = 1e-5
TRUNCATED_LINES = 16
GARBLED_INDEX = 9
GARBLED_LINE = " 1.10095000e-04\t4.1234e-0x\t"


def samples():
    """Return the 25 coherent samples of a 0.28 V sine at bin 1 with its third harmonic at -40 dBc."""
    n = np.arange(LENGTH)
    return OFFSET_V + sum(amplitude * np.sin(2 * np.pi * frequency * n / LENGTH + phase)
                          for frequency, amplitude, phase in TONES)


def wrdata_lines(values):
    """Return the lines that ngspice wrdata writes for one vector, time then value."""
    return [f" {FIRST_S + k * PERIOD_S:.8e}\t{value:.8e}\t" for k, value in enumerate(values)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the held-sample cases of the THD tests.")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    out = parser.parse_args(argv).out
    out.mkdir(parents=True, exist_ok=True)

    # whole record
    lines = wrdata_lines(samples())
    cases = {"held_h3_40dbc.txt": lines}

    # record cut short
    cases["held_truncated.txt"] = lines[:TRUNCATED_LINES]

    # record with one unreadable line
    garbled = list(lines)
    garbled[GARBLED_INDEX] = GARBLED_LINE
    cases["held_garbled.txt"] = garbled

    # write each case
    # The files carry no comment line saying that they are generated, because read_samples takes
    # every non-blank line as data. Rerun this script instead of editing them.
    for name, text in cases.items():
        (out / name).write_text("\n".join(text) + "\n")
        print(f"make_held_cases: wrote {out / name}, {len(text)} lines", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
