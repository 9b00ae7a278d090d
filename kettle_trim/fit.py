"""Best-fit line of held output against input."""

import math
from pathlib import Path

import numpy as np


def line(inputs, outputs):
    """Return the least-squares slope and intercept of outputs against inputs.

    Fewer than 3 points, unequal lengths, a non-finite value or inputs that
    are all equal raise ValueError.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError("inputs and outputs must be one-dimensional")
    if len(x) != len(y):
        raise ValueError(f"{len(x)} inputs against {len(y)} outputs")
    if len(x) < 3:
        raise ValueError(f"{len(x)} points, a fit needs at least 3")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a point is not finite")

    # fit about the mean to keep the sums well conditioned
    if np.all(x == x[0]):
        raise ValueError("inputs are all equal, so the slope is not defined")
    x_mean, y_mean = x.mean(), y.mean()
    spread = np.sum((x - x_mean) ** 2)
    slope = float(np.sum((x - x_mean) * (y - y_mean)) / spread)
    return slope, float(y_mean - slope * x_mean)


def slope(inputs, outputs):
    """Return the least-squares slope of outputs against inputs, with an intercept."""
    return line(inputs, outputs)[0]


def read_pairs(path, count=8):
    """Return exactly count (input, output) pairs from a text file.

    A line holds two columns (input, output) or the four that ngspice wrdata
    writes for two vectors (scale, input, scale, output).
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    inputs, outputs = [], []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        words = text.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{text.strip()}'") from None
        if len(values) == 2:
            pair = values
        elif len(values) == 4:
            pair = values[1], values[3]
        else:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected 2 or 4")
        if not all(math.isfinite(value) for value in pair):
            raise ValueError(f"{path}:{number}: non-finite value")
        inputs.append(pair[0])
        outputs.append(pair[1])
    if len(inputs) != count:
        raise ValueError(f"{path}: {len(inputs)} pairs, expected {count}")
    return np.array(inputs), np.array(outputs)
