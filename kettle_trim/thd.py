"""THD of coherently sampled held output."""

import math
from pathlib import Path

import numpy as np


def read_samples(path, count=50):
    """Return exactly count held samples from an ngspice wrdata file.

    Every non-blank line must hold whitespace-separated numbers. wrdata writes
    x/y pairs, so the last column is taken as the sample. A missing file, an
    unparseable line, a non-finite value or a sample count other than count
    raises ValueError (FileNotFoundError for the missing file).
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such sample file")
    samples = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        samples.append(values[-1])
    if len(samples) < count:
        raise ValueError(f"{path}: {len(samples)} samples, expected {count} (truncated file)")
    if len(samples) > count:
        raise ValueError(f"{path}: {len(samples)} samples, expected exactly {count}")
    return np.array(samples)


def folded_bin(frequency_bin, length):
    """Return the DFT bin in 0 to length/2 where a tone at frequency_bin lands after sampling."""
    remainder = frequency_bin % length
    return min(remainder, length - remainder)


def default_harmonics(fundamental_bin, length):
    """Return the harmonic orders from 2 up to the last one that folds onto neither the fundamental nor DC."""
    orders = []
    order = 2
    while True:
        landing = folded_bin(order * fundamental_bin, length)
        if landing in (0, fundamental_bin):
            return orders
        orders.append(order)
        order += 1


def bin_powers(samples):
    """Return the one-sided power of each DFT bin, so that a sine of amplitude A reads A**2 / 2."""
    length = len(samples)
    spectrum = np.fft.rfft(samples)
    power = 2 * np.abs(spectrum) ** 2 / length**2
    power[0] /= 2
    if length % 2 == 0:
        power[-1] /= 2
    return power


def thd_dbc(samples, fundamental_bin=2, harmonics=None):
    """Return the THD of coherently sampled data, in dB relative to the fundamental.

    samples must hold a whole number of input periods, with the fundamental at
    fundamental_bin, so no window is used. harmonics lists the harmonic orders
    to count; by default every order from 2 up to the last that lands on
    neither DC nor the fundamental's bin.

    Harmonics above the Nyquist bin are folded onto the bin where sampling
    puts them. A bin that several harmonics land on is counted once, since its
    power cannot be split between them. An order that lands on DC or on the
    fundamental's bin is left out because it cannot be told apart from the
    offset or from the fundamental. DC is never counted: the held output sits
    at AGND plus an offset, and that is not distortion. Bins that no harmonic
    lands on (noise, spurs) are not counted either.

    ValueError is raised when the largest bin other than DC is not the
    fundamental's (a swapped or wrong fundamental, or a harmonic above it).
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if samples.ndim != 1 or length < 8:
        raise ValueError(f"need a one-dimensional record of at least 8 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a non-finite value")
    if not 0 < fundamental_bin < length / 2:
        raise ValueError(f"fundamental bin {fundamental_bin} must lie between DC and Nyquist of {length} samples")

    # check that the fundamental is the largest tone
    power = bin_powers(samples)
    strongest = int(np.argmax(power[1:])) + 1
    if strongest != fundamental_bin:
        raise ValueError(f"largest tone is at bin {strongest}, not at the fundamental's bin {fundamental_bin}")

    # sum the bins the harmonics land on
    orders = default_harmonics(fundamental_bin, length) if harmonics is None else list(harmonics)
    landings = set()
    for order in orders:
        if order < 2:
            raise ValueError(f"harmonic order {order} is below 2")
        landing = folded_bin(order * fundamental_bin, length)
        if landing not in (0, fundamental_bin):
            landings.add(landing)
    if not landings:
        raise ValueError("no harmonic lands on a countable bin")
    distortion = sum(power[landing] for landing in landings)
    if distortion <= 0:
        raise ValueError("harmonic power is zero, so THD is not defined")
    return 10 * math.log10(distortion / power[fundamental_bin])
