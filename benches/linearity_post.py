#!/usr/bin/env python3
"""Best-fit slope of the held samples in a linearity run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kettle_trim.fit import line, read_pairs  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    inputs, outputs = read_pairs(Path(folder) / "linearity.txt", count=8)
    slope, intercept = line(inputs, outputs)
    print(f"slope = {slope:.6f}")
    print(f"intercept_mv = {intercept * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
