#!/usr/bin/env python3
"""THD of the held samples in a thd run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kettle_trim.thd import read_samples, thd_dbc  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    samples = read_samples(Path(folder) / "held.txt", count=25)
    print(f"thd_dbc = {thd_dbc(samples, fundamental_bin=1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"thd_post: {error}", file=sys.stderr)
        sys.exit(1)
