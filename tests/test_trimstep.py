"""Trim-law summary on laws with a known answer."""

import pytest

from kettle_trim import trimstep


def law(step_source_mv, step_sink_mv, offset_mv=2.0, round_fraction=0.5):
    """Return cases and shifts (V) of a linear trim law, as the trim-step run orders them."""
    text, cases = trimstep.deck({"process": "tt", "vdd": 0.8, "temp": 27})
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


def test_one_uneven_step_is_the_largest():
    print("trim step: one long step at code 16 is reported as the largest")
    cases, shifts = law(1.0, 1.0)
    index = cases.index((16, False))
    shifts = [shift - (0.5e-3 if code >= 16 and not round_on else 0.0)
              for (code, round_on), shift in zip(cases, shifts)]
    row = trimstep.summarise("typical", cases, shifts)
    assert row["largest_step_mv"] == pytest.approx(1.5, rel=1e-9)
    assert row["smallest_step_mv"] == pytest.approx(1.0, rel=1e-9)
    assert shifts[index] < 0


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
