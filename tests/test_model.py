"""Stage model and its bench's readers."""

import math

import numpy as np
import pytest

from kettle_trim import model, model_bench

VDD = 0.8
AGND = 0.4


def stage(transfer=None, cp=0.0, gain=1000.0, slew=1e7, gbw=4e6, points=4001):
    """Return a stage whose OTA needs transfer(vout - AGND) at X, linear with the given gain by default."""
    levels = np.linspace(0.02, 0.78, points)
    if transfer is None:
        transfer = lambda deviation: -deviation / gain
    return model.Stage(vdd=VDD, agnd=AGND, temp_c=26.85, levels=levels, inputs=transfer(levels - AGND),
                       cs=1e-12, cp=cp, gbw_hz=gbw, dc_gain=gain, slew_v_per_s=slew)


# distortion with a known answer
def test_linear_stage_gives_no_harmonics():
    print("model: THD of a linear stage")
    assert model.thd(stage()) < -150


def test_cubic_term_gives_predicted_thd():
    print("model: THD of a stage with a cubic term at -60 dBc")
    amplitude = 0.35 * VDD
    cubic = 4e-3 / amplitude**2
    result = model.thd(stage(lambda deviation: -cubic * deviation**3))
    predicted = 20 * math.log10((cubic * amplitude**2 / 4) / (1 - 3 * cubic * amplitude**2 / 4))
    assert predicted == pytest.approx(-60.0, abs=0.3)
    assert result == pytest.approx(predicted, abs=0.2)


def test_parasitic_capacitance_scales_the_cubic_term():
    amplitude = 0.35 * VDD
    cubic = 4e-3 / amplitude**2
    plain = model.thd(stage(lambda deviation: -cubic * deviation**3))
    loaded = model.thd(stage(lambda deviation: -cubic * deviation**3, cp=1e-12))
    assert loaded - plain == pytest.approx(20 * math.log10(2), abs=0.2)


def test_held_gain_follows_finite_gain_and_cp():
    result = model.held_gain(stage(gain=500.0, cp=0.25e-12))
    assert result == pytest.approx(1 / (1 + 1.25 / 500), rel=1e-4)


# noise and settling
def test_ktc_on_one_picofarad_at_300_kelvin():
    assert model.ktc_rms(stage()) * 1e6 == pytest.approx(64.4, abs=0.1)


def test_linear_settling_leaves_an_exponential_error():
    fast = stage(slew=1e9)
    error = model.settling_error(fast, 0.4, 0.5, time=5 * fast.tau)
    assert error == pytest.approx(0.1 * math.exp(-5), rel=1e-6)


def test_slewing_delays_settling():
    slow = stage(slew=1e6)
    step = 0.3
    linear_limit = slow.slew_v_per_s * slow.tau
    slewing = (step - linear_limit) / slow.slew_v_per_s
    error = model.settling_error(slow, 0.4, 0.4 - step, time=slewing + 3 * slow.tau)
    assert error == pytest.approx(-linear_limit * math.exp(-3), rel=1e-6)


def test_held_output_outside_the_transfer_fails():
    with pytest.raises(ValueError):
        model.static_hold(stage(), 0.9)


# trim search
def linear_trim(offset, unit=1e-3):
    bits = -unit * 2.0 ** np.arange(5)
    return model.Trim(offset, bits, -bits, -unit / 2, unit / 2)


@pytest.mark.parametrize("offset, sign, magnitude", [(10.3e-3, True, 10), (-10.3e-3, False, 10),
                                                     (2.6e-3, True, 2), (-25.2e-3, False, 25)])
def test_search_ends_within_half_a_unit(offset, sign, magnitude):
    trim = linear_trim(offset)
    assert model.search(trim, 0.0) == (sign, magnitude)
    assert abs(trim.input_at(sign, magnitude, rounding=True)) <= 0.5e-3 + 1e-12


def test_threshold_moves_the_decisions():
    trim = linear_trim(10.3e-3)
    assert model.search(trim, 0.0) == (True, 10)
    assert model.search(trim, 0.5e-3) == (True, 9)


def test_curvature_round_trip():
    curvature = 2.5
    shifts = np.array([-1.27, -2.53, -5.04, -9.94, -19.35]) * 1e-3
    trim = model.Trim.from_shifts(-2.7e-3, shifts, -shifts, -0.67e-3, 0.59e-3, curvature)
    for bit, shift in enumerate(shifts):
        assert trim.input_at(True, 1 << bit) == pytest.approx(-2.7e-3 + shift, abs=1e-12)
    assert trim.input_at(False, 0, rounding=True) == pytest.approx(-2.7e-3 + 0.59e-3, abs=1e-12)


@pytest.mark.parametrize("hold_offset", [-0.6e-3, 0.9e-3])
def test_search_trims_the_pedestal_with_the_offset(hold_offset):
    print(f"model: trimmed offset with a pedestal of {hold_offset * 1e3:.1f} mV in hold")
    trim = linear_trim(1.03e-3, unit=0.1e-3)
    plain = stage(cp=0.25e-12)
    plain.hold_offset = hold_offset
    assert abs(model.trimmed_offset(plain, trim, 0.0)) <= 1.25 * 0.05e-3 + 1e-12
    untrimmed = model.trimmed_offset(plain, trim, hold_offset / 1.25)
    assert untrimmed == pytest.approx(hold_offset, abs=1.25 * 0.05e-3)


def test_integration_gain_over_phi2():
    plain = stage(gain=1000.0, gbw=4e6)
    tau_open = 1000.0 / (2 * math.pi * 4e6)
    assert model.integration_gain(plain) == pytest.approx(1000.0 * (1 - math.exp(-4.8e-6 / tau_open)))


def test_offset_draws_without_spread_repeat_the_nominal():
    plain = stage()
    trim = linear_trim(10.3e-3)
    spread = {"offset": (trim.offset, 0.0), "bits_set": (trim.bits_set, np.zeros(5)),
              "bits_clear": (trim.bits_clear, np.zeros(5)), "half_set": (trim.half_set, 0.0),
              "half_clear": (trim.half_clear, 0.0), "comparator": (0.0, 0.0)}
    draws = model.offset_draws(plain, spread, count=10000)
    assert np.allclose(draws, model.trimmed_offset(plain, trim, 0.0))


def test_yield_needs_ten_thousand_model_draws():
    with pytest.raises(RuntimeError):
        model_bench.check_counts(16, 9999)
    with pytest.raises(RuntimeError):
        model_bench.check_counts(1, 10000)
    model_bench.check_counts(2, 10000)


def test_spread_needs_two_draws():
    with pytest.raises(ValueError):
        model.spread_of([{"offset": 1.0}])


# block records
def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="gbw_mhz"):
        model_bench.figures("gain_db = 54.5\n", ["gain_db", "gbw_mhz"], "static")


def test_garbled_figure_fails():
    with pytest.raises(RuntimeError, match="gain_db"):
        model_bench.figures("gain_db = 5x4.5\ngbw_mhz = 4.2\n", ["gain_db", "gbw_mhz"], "static")


def test_short_static_record_fails():
    output = "\n".join(f"static {0.1 + 0.01 * k} {-1e-3 * k}" for k in range(10))
    with pytest.raises(RuntimeError, match="static points"):
        model_bench.static_transfer(output, "static")


def test_trim_record_reads_volts():
    names = model_bench.TRIM_NAMES
    output = "\n".join(f"{name} = {index + 1}" for index, name in enumerate(names))
    record = model_bench.trim_record(output, "trim")
    assert record["offset"] == pytest.approx(1e-3)
    assert record["bits_set"][0] == pytest.approx(2e-3)
    assert record["bits_clear"][4] == pytest.approx(11e-3)


def test_curvature_fit_recovers_a_known_law():
    curvature, unit_set, unit_clear = 2.5, -1.27e-3, 1.13e-3
    base = model.Trim.linear(-2.7e-3, curvature)
    law = lambda units: float(model.Trim.curve(base + units, curvature)) + 2.7e-3
    record = {"offset": -2.7e-3,
              "bits_set": np.array([law(unit_set * 2**bit) for bit in range(5)]),
              "bits_clear": np.array([law(unit_clear * 2**bit) for bit in range(5)]),
              "half_set": law(unit_set / 2), "half_clear": law(unit_clear / 2),
              "full_set": law(unit_set * 31.5), "full_clear": law(unit_clear * 31.5)}
    fitted, fitted_set, fitted_clear, error = model_bench.fit_curvature(record)
    assert fitted == pytest.approx(curvature, rel=1e-3)
    assert fitted_set == pytest.approx(unit_set, rel=1e-4)
    assert fitted_clear == pytest.approx(unit_clear, rel=1e-4)
    assert error < 1e-6


def test_parasitic_capacitance_from_a_known_node():
    omega = 2 * math.pi * 10e3
    cs, cp, gain = 1e-12, 0.13e-12, 300 * np.exp(-0.5j)
    # 1 = j omega (Cs (x - vout) + Cp x) with vout = -gain x
    x = 1 / (1j * omega * (cs * (1 + gain) + cp))
    out = -gain * x
    values = {"x_re": x.real, "x_im": x.imag, "out_re": out.real, "out_im": out.imag}
    real, imaginary = model_bench.parasitic_capacitance(values, cs)
    assert real == pytest.approx(cp, rel=1e-6)
    assert abs(imaginary) < 1e-18


def test_mismatch_header_switches_every_library():
    header = "\n".join([f".lib /kit/{name} mos_tt" for name in model_bench.MISMATCH_LIBS]
                       + [".lib /kit/cornerDIO.lib dio_tt", ".option seed=1 method=gear reltol=1e-4"])
    result = model_bench.mismatch_header(header, 7)
    assert result.count("_mismatch") == len(model_bench.MISMATCH_LIBS)
    assert "dio_tt_mismatch" not in result
    assert "seed=7 " in result


def test_mismatch_header_without_libraries_fails():
    with pytest.raises(RuntimeError):
        model_bench.mismatch_header(".option seed=1\n", 3)


# track phase
def test_constant_track_constant_is_a_first_order_lag():
    tau = 100e-9
    lagging = stage()
    lagging.track_levels, lagging.track_tau = np.array([0.0, VDD]), np.array([tau, tau])
    frequency = 4e3
    omega = 2 * np.pi * frequency
    sampled = model.sine_inputs(lagging, 0.35, frequency)
    instants = 49.8e-6 + np.arange(25) / model.CLOCK_HZ - model.SAMPLE_LEAD_S
    gain = 1 / math.sqrt(1 + (omega * tau) ** 2)
    lag = math.atan(omega * tau)
    expected = VDD / 2 + 0.35 * VDD * gain * np.sin(omega * (instants - 20e-6) - lag)
    assert np.allclose(sampled, expected, atol=1e-7)


def test_level_dependent_track_constant_distorts():
    ideal = stage()
    varying = stage()
    varying.track_levels = np.array([0.0, 0.4, 0.8])
    varying.track_tau = np.array([100e-9, 500e-9, 100e-9])
    assert model.thd(varying) > model.thd(ideal) + 50


def test_short_track_record_fails():
    output = "\n".join(f"track {0.1 + 0.01 * k} 1e-7 0.99" for k in range(5))
    with pytest.raises(RuntimeError, match="track points"):
        model_bench.track_constant(output, "track")
