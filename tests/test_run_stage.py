"""Stage-run plot on a made-up waveform."""

import numpy as np
import pytest

from kettle_trim import run_stage

SUPPLY = 0.8
DONE_S = 210.1e-6


def waveform(done=True):
    """Return time and signals of a calibration that ends at code +5 with round, then a held ramp."""
    time = np.arange(0, 310e-6, 10e-9)
    signals = {name: np.zeros_like(time) for name in run_stage.SIGNALS}
    after = time >= DONE_S
    if done:
        signals["v(done_a)"][after] = SUPPLY
        signals["v(round_a)"][after] = SUPPLY
    signals["v(sign_a)"][time >= 80e-6] = SUPPLY
    signals["v(mag2_a)"][time >= 120e-6] = SUPPLY
    signals["v(mag0_a)"][time >= 200e-6] = SUPPLY
    signals["vin"] = SUPPLY / 2 + 0.1 * np.sin(2 * np.pi * time / 100e-6)
    signals["vout"] = signals["vin"] + 0.001
    return time, signals


def test_held_samples_start_after_done():
    print("run: held samples are taken only once done has risen")
    time, signals = waveform()
    instants, held, sampled = run_stage.held_samples(time, signals, SUPPLY)
    assert instants[0] == pytest.approx(219.8e-6, abs=1e-12)
    assert np.all(instants > DONE_S)
    assert np.allclose(np.diff(instants), 10e-6)
    assert np.allclose(held, np.interp(instants, time, signals["vout"]))
    assert np.allclose(sampled, np.interp(instants - 5e-6, time, signals["vin"]))


def test_done_high_from_the_start_is_not_an_edge():
    print("run: done high before reset is not taken as the end of calibration")
    time, signals = waveform()
    signals["v(done_a)"][time < 1e-6] = SUPPLY
    assert run_stage.done_time(time, signals, SUPPLY) == pytest.approx(DONE_S, abs=1e-12)


def test_trim_code_carries_round():
    print("run: the trim trace shows round as half a step on the chosen sign")
    time, signals = waveform()
    code = run_stage.trim_code(signals, SUPPLY)
    assert code[np.searchsorted(time, 205e-6)] == 5
    assert code[-1] == 5.5
    signals["v(sign_a)"][:] = 0
    assert run_stage.trim_code(signals, SUPPLY)[-1] == -5.5


def test_run_without_done_fails():
    print("run: a calibration that never ends is refused")
    time, signals = waveform(done=False)
    with pytest.raises(RuntimeError, match="done never rose"):
        run_stage.held_samples(time, signals, SUPPLY)


def test_plot_is_written(tmp_path):
    print("run: the plot is written from a made-up waveform")
    time, signals = waveform()
    run_stage.plot(time, signals, SUPPLY, tmp_path / "stage.png")
    assert (tmp_path / "stage.png").stat().st_size > 0


def test_waveforms_round_trip(tmp_path):
    print("run: a wrdata file with one scale column per signal is read back")
    time, signals = waveform()
    columns = []
    for name in run_stage.SIGNALS:
        columns += [time, signals[name]]
    np.savetxt(tmp_path / "stage.txt", np.column_stack(columns))
    read_time, read_signals = run_stage.read_waveforms(tmp_path / "stage.txt")
    assert np.allclose(read_time, time)
    assert np.allclose(read_signals["v(round_a)"], signals["v(round_a)"])
    np.savetxt(tmp_path / "short.txt", np.column_stack(columns[:-2]))
    with pytest.raises(ValueError):
        run_stage.read_waveforms(tmp_path / "short.txt")


def test_stage_deck_includes_bench_levels():
    deck = run_stage.stage_deck(run_stage.ngspice.corners()["typical"])
    levels = run_stage.ngspice.ROOT / "benches" / "levels.param"
    assert f".include {levels}" in deck
    assert deck.index(f".include {levels}") < deck.index("agnd_offset")
