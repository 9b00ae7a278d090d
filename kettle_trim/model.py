"""Behavioural model of the track-and-hold stage."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from kettle_trim.thd import thd_dbc

BOLTZMANN = 1.380649e-23
MAGNITUDE_BITS = 5
CLOCK_HZ = 100e3
HOLD_S = 4.7e-6
TRACK_S = 4.8e-6
TRACK_STEP_S = 10e-9
SAMPLE_LEAD_S = 4.9e-6


@dataclass
class Stage:
    """Parameters of one corner, each taken from a block simulation."""

    vdd: float
    agnd: float
    temp_c: float
    levels: np.ndarray
    inputs: np.ndarray
    cs: float
    cp: float
    gbw_hz: float
    dc_gain: float
    slew_v_per_s: float
    hold_offset: float = 0.0
    noise_density: dict = field(default_factory=dict)
    ota_noise_rms: float = 0.0
    track_levels: np.ndarray = None
    track_tau: np.ndarray = None

    def __post_init__(self):
        self.levels = np.asarray(self.levels, dtype=float)
        self.inputs = np.asarray(self.inputs, dtype=float)
        if self.levels.ndim != 1 or self.levels.shape != self.inputs.shape or len(self.levels) < 3:
            raise ValueError("the static transfer needs at least three matching levels and inputs")
        if np.any(np.diff(self.levels) <= 0):
            raise ValueError("the static transfer's output levels must rise strictly")
        for name in ("vdd", "cs", "gbw_hz", "dc_gain", "slew_v_per_s"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive and finite, got {value}")
        if not math.isfinite(self.cp) or self.cp < 0:
            raise ValueError(f"cp must be zero or positive, got {self.cp}")
        if (self.track_levels is None) != (self.track_tau is None):
            raise ValueError("the track time constant needs both its levels and its values")
        if self.track_levels is not None:
            self.track_levels = np.asarray(self.track_levels, dtype=float)
            self.track_tau = np.asarray(self.track_tau, dtype=float)
            if self.track_levels.shape != self.track_tau.shape or len(self.track_levels) < 2:
                raise ValueError("the track time constant needs at least two matching levels and values")
            if np.any(np.diff(self.track_levels) <= 0) or np.any(self.track_tau <= 0):
                raise ValueError("track levels must rise and time constants must be positive")

    @property
    def beta(self):
        return self.cs / (self.cs + self.cp)

    @property
    def tau(self):
        """Closed-loop time constant in hold."""
        return 1 / (2 * math.pi * self.beta * self.gbw_hz)


def ota_input(stage, vout):
    """Return x minus AGND that holds the OTA output at vout, from the static transfer."""
    vout = np.asarray(vout, dtype=float)
    if np.any(vout < stage.levels[0]) or np.any(vout > stage.levels[-1]):
        raise ValueError("the output leaves the range of the static transfer")
    return np.interp(vout, stage.levels, stage.inputs)


def static_hold(stage, vin):
    """Return the settled held output for a sampled input.

    Charge on X is kept from track to hold:
    Cs (vout - x) + Cp (agnd - x) = Cs (vin - agnd), so
    vout = vin + (1 + Cp/Cs) (x - agnd) + hold_offset,
    where x - agnd is what the OTA needs at its input to hold vout.
    """
    gain_factor = 1 + stage.cp / stage.cs

    def balance(vout):
        return vout - vin - gain_factor * ota_input(stage, vout) - stage.hold_offset

    low, high = stage.levels[0], stage.levels[-1]
    if balance(low) > 0 or balance(high) < 0:
        raise ValueError(f"no held output for an input of {vin:.4f} V inside the static transfer")
    return brentq(balance, low, high, xtol=1e-9)


def settling_error(stage, start, final, time=HOLD_S):
    """Return the error left after time, slewing first and then settling exponentially."""
    step = final - start
    linear_limit = stage.slew_v_per_s * stage.tau
    if abs(step) <= linear_limit:
        return step * math.exp(-time / stage.tau)
    slewing = (abs(step) - linear_limit) / stage.slew_v_per_s
    if slewing >= time:
        return math.copysign(abs(step) - stage.slew_v_per_s * time, step)
    return math.copysign(linear_limit, step) * math.exp(-(time - slewing) / stage.tau)


def held_output(stage, vin):
    """Return the held sample: the static level less what hold leaves unsettled from AGND."""
    final = static_hold(stage, vin)
    return final - settling_error(stage, stage.agnd, final)


def held_record(stage, inputs):
    return np.array([held_output(stage, value) for value in inputs])


def held_gain(stage, low=0.15, high=0.85, points=15):
    """Return the best-fit slope of the held output for inputs from low to high of the supply."""
    inputs = np.linspace(low * stage.vdd, high * stage.vdd, points)
    return float(np.polyfit(inputs, held_record(stage, inputs), 1)[0])


def sampled_inputs(stage, signal, instants):
    """Return the voltage that Cs holds when S1 opens at each instant.

    In track the capacitor follows the input through the switches with the time constant
    tau(vin) of the track bench, dv/dt = (vin - v) / tau(vin), from the previous cycle's
    input. Each step relaxes exactly towards the input at its midpoint. Without a track
    time constant the input is taken as it is at the instant.
    """
    instants = np.asarray(instants, dtype=float)
    if stage.track_tau is None:
        return signal(instants)
    steps = round(TRACK_S / TRACK_STEP_S)
    held = signal(instants - 1 / CLOCK_HZ)
    for step in range(steps):
        middle = instants - TRACK_S + (step + 0.5) * TRACK_STEP_S
        level = signal(middle)
        tau = np.interp(level, stage.track_levels, stage.track_tau)
        held = level + (held - level) * np.exp(-TRACK_STEP_S / tau)
    return held


def sine_inputs(stage, amplitude_fraction=0.35, frequency_hz=4e3, periods=1, first_hold_s=49.8e-6,
                start_s=20e-6):
    """Return the inputs that Cs holds for a coherent sine record, as the thd bench applies it.

    The sine starts at start_s, and each held sample is taken at first_hold_s plus a whole
    number of clock periods, with its input sampled SAMPLE_LEAD_S earlier.
    """
    count = round(periods * CLOCK_HZ / frequency_hz)
    if not math.isclose(count * frequency_hz / CLOCK_HZ, periods, rel_tol=1e-9):
        raise ValueError("the record is not coherent: periods times the clock over the frequency is not whole")
    instants = first_hold_s + np.arange(count) / CLOCK_HZ - SAMPLE_LEAD_S

    def signal(time):
        phase = 2 * np.pi * frequency_hz * (np.asarray(time) - start_s)
        return stage.vdd / 2 + amplitude_fraction * stage.vdd * np.sin(phase)

    return sampled_inputs(stage, signal, instants)


def thd(stage, amplitude_fraction=0.35, frequency_hz=4e3, periods=1):
    samples = held_record(stage, sine_inputs(stage, amplitude_fraction, frequency_hz, periods))
    return thd_dbc(samples, fundamental_bin=periods)


def ktc_rms(stage):
    """Return the kT/C noise sampled on Cs, in volts rms."""
    return math.sqrt(BOLTZMANN * (stage.temp_c + 273.15) / stage.cs)


def total_noise_rms(stage):
    """Return kT/C and the OTA's hold noise from .noise, added in power, as an estimate."""
    return math.sqrt(ktc_rms(stage) ** 2 + stage.ota_noise_rms ** 2)


@dataclass
class Trim:
    """Trim law at the OTA input.

    The units add as currents. X follows their sum u, in volts of X at code 0's slope,
    through the input inverter's transfer, x = u + curvature u^2. offset is u at code 0,
    bits_set and bits_clear the magnitude bits' shifts of u (LSB first) and half_set and
    half_clear the half unit's.
    """

    offset: float
    bits_set: np.ndarray
    bits_clear: np.ndarray
    half_set: float
    half_clear: float
    curvature: float = 0.0

    def __post_init__(self):
        for name in ("bits_set", "bits_clear"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (MAGNITUDE_BITS,) or not np.all(np.isfinite(value)):
                raise ValueError(f"{name} needs {MAGNITUDE_BITS} finite weights, LSB first")
            setattr(self, name, value)

    @staticmethod
    def curve(units, curvature):
        return units + curvature * units ** 2

    @staticmethod
    def linear(x, curvature):
        """Return u for a given x, the root of the transfer nearest to x."""
        if curvature == 0:
            return x
        root = 1 + 4 * curvature * np.asarray(x)
        if np.any(root < 0):
            raise ValueError("the trim law has no inverse at this input")
        return (np.sqrt(root) - 1) / (2 * curvature)

    @classmethod
    def from_shifts(cls, offset, shifts_set, shifts_clear, half_set, half_clear, curvature):
        """Return the law from measured shifts of x, each applied alone from code 0."""
        base = cls.linear(offset, curvature)
        units = lambda shift: cls.linear(offset + np.asarray(shift), curvature) - base
        return cls(base, units(shifts_set), units(shifts_clear), float(units(half_set)), float(units(half_clear)),
                   curvature)

    def input_at(self, sign, magnitude, rounding=False):
        """Return x minus AGND that holds the output at AGND for one code."""
        bits = self.bits_set if sign else self.bits_clear
        shift = sum(bits[k] for k in range(MAGNITUDE_BITS) if magnitude >> k & 1)
        if rounding:
            shift += self.half_set if sign else self.half_clear
        return float(self.curve(self.offset + shift, self.curvature))


def search(trim, threshold):
    """Return the code that the start-up search ends at, as the calibration logic runs it.

    The comparator decides 1 when the OTA input error exceeds threshold (the comparator
    offset over the integration gain). The sign is the first decision, and each magnitude
    bit from the MSB is kept while the decision still equals the sign.
    """
    sign = trim.input_at(False, 0) > threshold
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | 1 << bit
        if (trim.input_at(sign, trial) > threshold) == sign:
            magnitude = trial
    return sign, magnitude


def trimmed_offset(stage, trim, threshold):
    """Return the held-output offset after calibration.

    The integrate cycle opens S2 as track does, so x starts the integration at the pedestal that
    leaves hold_offset in hold, and the search trims the OTA to that level.
    """
    pedestal = -stage.hold_offset / (1 + stage.cp / stage.cs)
    sign, magnitude = search(trim, threshold + pedestal)
    residual = trim.input_at(sign, magnitude, rounding=True)
    return (1 + stage.cp / stage.cs) * residual + stage.hold_offset


def integration_gain(stage, time=4.8e-6):
    """Return the OTA's open-loop gain from x to vout after integrating for time from reset."""
    tau_open = stage.dc_gain / (2 * math.pi * stage.gbw_hz)
    return stage.dc_gain * (1 - math.exp(-time / tau_open))


def offset_draws(stage, spread, curvature=0.0, count=10000, seed=1):
    """Return the trimmed held offsets of count model draws.

    spread holds the means and standard deviations of the transistor draws: offset,
    bits_set and bits_clear (LSB first), half_set and half_clear, in volts of u (Trim), and
    comparator (V at the comparator input). Each draw takes independent normal values from them.
    """
    if count < 1:
        raise ValueError("count must be at least 1")
    generator = np.random.default_rng(seed)

    def draw(name, size=None):
        mean, sigma = spread[name]
        return generator.normal(mean, sigma, size)

    gain = integration_gain(stage)
    result = np.empty(count)
    for index in range(count):
        trim = Trim(draw("offset"), draw("bits_set", MAGNITUDE_BITS), draw("bits_clear", MAGNITUDE_BITS),
                    draw("half_set"), draw("half_clear"), curvature)
        result[index] = trimmed_offset(stage, trim, draw("comparator") / gain)
    return result


def spread_of(draws):
    """Return mean and sample standard deviation of each field over transistor draws."""
    if len(draws) < 2:
        raise ValueError("a spread needs at least two transistor draws")
    result = {}
    for name in draws[0]:
        values = np.array([draw[name] for draw in draws], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"a transistor draw holds a non-finite {name}")
        result[name] = (values.mean(axis=0), values.std(axis=0, ddof=1))
    return result
