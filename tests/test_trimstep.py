"""Trim-law summary on laws with a known answer."""

import math

import pytest

from kettle_trim import trimstep


def law(step_source_mv, step_sink_mv, offset_mv=2.0, round_fraction=0.5):
    """Return cases and shifts (V) of a linear trim law, as the trim-step run orders them."""
    cases = list(trimstep.CASES)
    shifts = []
    for code, round_on in cases:
        if round_on and code == 0:
            shifts.append((offset_mv - round_fraction * step_source_mv) * 1e-3)
        elif round_on:
            shifts.append((offset_mv + round_fraction * step_sink_mv) * 1e-3)
        elif code >= 0:
            shifts.append((offset_mv - code * step_source_mv) * 1e-3)
        else:
            shifts.append((offset_mv - code * step_sink_mv) * 1e-3)
    return cases, shifts


def test_known_steps_and_ranges():
    print("trim step: linear law, 1.1 mV source and 1.3 mV sink")
    cases, shifts = law(1.1, 1.3)
    row = trimstep.summarise("typical", cases, shifts)
    assert row["offset_code0_mv"] == pytest.approx(2.0, abs=1e-9)
    assert row["source_step_mv"] == pytest.approx(-1.1, rel=1e-9)
    assert row["sink_step_mv"] == pytest.approx(1.3, rel=1e-9)
    assert row["source_range_mv"] == pytest.approx(-34.1, rel=1e-9)
    assert row["sink_range_mv"] == pytest.approx(40.3, rel=1e-9)
    assert row["smallest_step_mv"] == pytest.approx(1.1, rel=1e-9)
    assert row["largest_step_mv"] == pytest.approx(1.3, rel=1e-9)
    assert row["round_source_mv"] == pytest.approx(-0.55, rel=1e-9)
    assert row["round_sink_mv"] == pytest.approx(0.65, rel=1e-9)


def test_doubled_step_and_swapped_sign_are_seen():
    print("trim step: a doubled step and a swapped sign move the figures")
    cases, shifts = law(1.1, 1.3)
    reference = trimstep.summarise("typical", cases, shifts)
    doubled = trimstep.summarise("typical", *law(2.2, 2.6))
    swapped = trimstep.summarise("typical", *law(-1.1, -1.3))
    assert doubled["source_step_mv"] == pytest.approx(2 * reference["source_step_mv"], rel=1e-9)
    assert swapped["source_step_mv"] == pytest.approx(-reference["source_step_mv"], rel=1e-9)
    assert swapped["sink_range_mv"] < 0 < reference["sink_range_mv"]


def uneven(cases, shifts, side, extra_mv):
    """Return shifts with the step from code 15 to 16 on one side changed by extra_mv."""
    result = []
    for (code, round_on), shift in zip(cases, shifts):
        if not round_on and side == "source" and code >= 16:
            shift -= extra_mv * 1e-3
        elif not round_on and side == "sink" and code <= -16:
            shift += extra_mv * 1e-3
        result.append(shift)
    return result


@pytest.mark.parametrize("side", ["source", "sink"])
@pytest.mark.parametrize("step_source_mv, step_sink_mv", [(1.0, 1.2), (1.2, 1.0)])
@pytest.mark.parametrize("extra_mv", [0.5, -0.6])
def test_uneven_step_on_either_side(side, step_source_mv, step_sink_mv, extra_mv):
    print(f"trim step: step 15 to 16 on the {side} side off by {extra_mv:+g} mV, "
          f"{step_source_mv} mV source and {step_sink_mv} mV sink")
    cases, shifts = law(step_source_mv, step_sink_mv)
    row = trimstep.summarise("typical", cases, uneven(cases, shifts, side, extra_mv))
    uneven_mv = (step_source_mv if side == "source" else step_sink_mv) + extra_mv
    assert row["largest_step_mv"] == pytest.approx(max(step_source_mv, step_sink_mv, uneven_mv), rel=1e-9)
    assert row["smallest_step_mv"] == pytest.approx(min(step_source_mv, step_sink_mv, uneven_mv), rel=1e-9)

    # check both ranges
    source_range = -(31 * step_source_mv + (extra_mv if side == "source" else 0.0))
    sink_range = 31 * step_sink_mv + (extra_mv if side == "sink" else 0.0)
    assert row["source_range_mv"] == pytest.approx(source_range, rel=1e-9)
    assert row["sink_range_mv"] == pytest.approx(sink_range, rel=1e-9)


def test_missing_code_fails():
    print("trim step: a run without code 5 is refused")
    cases, shifts = law(1.1, 1.3)
    index = cases.index((5, False))
    with pytest.raises(ValueError):
        trimstep.summarise("typical", cases[:index] + cases[index + 1:], shifts[:index] + shifts[index + 1:])


def test_short_run_fails():
    print("trim step: a truncated list of shifts is refused")
    cases, shifts = law(1.1, 1.3)
    with pytest.raises(ValueError):
        trimstep.summarise("typical", cases, shifts[:-3])


def garble(kind):
    """Return the cases and shifts of a linear law, spoilt in one way."""
    cases, shifts = law(1.1, 1.3)
    index = cases.index((7, False))
    if kind == "shift dropped":
        return cases, shifts[:index] + shifts[index + 1:]
    if kind == "nan":
        shifts[index] = math.nan
    elif kind == "infinite":
        shifts[index] = math.inf
    elif kind == "text":
        shifts[index] = "1.2e-3"
    elif kind == "none":
        shifts[index] = None
    elif kind == "extra case":
        cases, shifts = cases + [(7, False)], shifts + [shifts[index]]
    elif kind == "round cases dropped":
        cases, shifts = cases[:-2], shifts[:-2]
    elif kind == "round cases swapped":
        cases, shifts = cases[:-2] + cases[:-3:-1], shifts[:-2] + shifts[:-3:-1]
    return cases, shifts


@pytest.mark.parametrize("kind", ["shift dropped", "nan", "infinite", "text", "none", "extra case",
                                  "round cases dropped", "round cases swapped"])
def test_garbled_run_fails(kind):
    print(f"trim step: a run with {kind} is refused")
    cases, shifts = garble(kind)
    with pytest.raises(ValueError):
        trimstep.summarise("typical", cases, shifts)
