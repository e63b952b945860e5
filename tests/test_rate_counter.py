import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, figures
from test_model_fit import load

load("model")
rate = load("rate")
BenchError = rate.BenchError

BASE = 0.9
STEP = 0.2e-9


def train(times, height=0.1, width=10e-9, stop=None):
    """Gaussian pulses on the baseline, each 20 ns after its arrival, sampled every STEP."""
    stop = stop if stop is not None else max(times) + 200e-9
    time = np.arange(0, stop, STEP)
    out = np.full_like(time, BASE)
    for when in times:
        out += height * np.exp(-0.5 * ((time - when - 20e-9) / (width / 2.355)) ** 2)
    return time, out


# COUNTER
@pytest.mark.parametrize("count", [10, 20])
def test_counts_separate_pulses(count):
    _, out = train(100e-9 + 200e-9 * np.arange(count))
    assert rate.count_pulses(out, BASE + 0.025, 0.0125) == count


def test_pulses_inside_the_width_merge():
    _, out = train([100e-9, 104e-9, 400e-9])
    assert rate.count_pulses(out, BASE + 0.025, 0.0125) == 2


def test_hysteresis_decides_a_dip_between_two_pulses():
    time, out = train([100e-9, 118e-9], width=12e-9)
    dip = np.min(out[(time > 125e-9) & (time < 133e-9)]) - BASE
    assert 0.025 < dip < 0.09
    assert rate.count_pulses(out, BASE + 0.025, 0.0125) == 1
    assert rate.count_pulses(out, BASE + dip + 0.005, 0.004) == 2


def test_small_and_negative_pulses_do_not_count():
    _, out = train(100e-9 + 200e-9 * np.arange(5), height=0.02)
    assert rate.count_pulses(out, BASE + 0.025, 0.0125) == 0
    _, out = train(100e-9 + 200e-9 * np.arange(5), height=-0.1)
    assert rate.count_pulses(out, BASE + 0.025, 0.0125) == 0


def test_counter_needs_hysteresis():
    with pytest.raises(BenchError, match="hysteresis"):
        rate.count_pulses([BASE, BASE], BASE + 0.025, 0.0)


# SOURCE
def shaped(arrivals, stop=1.5e-6, step=10e-12):
    """The shaping RC's voltage for the bench's current, integrated step by step."""
    resistance, decay = 1e3, 290e-9
    points, current = rate.pulse_current(arrivals, 0.03, 2.5e-9, decay, resistance)
    assert np.all(np.diff(points) > 0)
    time = np.arange(0, stop, step)
    middle = np.interp(time + step / 2, points, current)
    factor = np.exp(-step / decay)
    voltage = np.zeros_like(time)
    for index in range(1, len(time)):
        voltage[index] = voltage[index - 1] * factor + middle[index - 1] * resistance * (1 - factor)
    return time, voltage


def test_shaped_step_matches_the_fixture_step():
    time, voltage = shaped([100e-9])
    assert voltage[time < 100e-9].max() == 0
    assert voltage.max() == pytest.approx(0.03 * np.exp(-2.5 / 290), rel=1e-3)
    assert np.interp(100e-9 + 290e-9, time, voltage) == pytest.approx(0.03 / np.e, rel=2e-3)


def test_steps_add_when_they_overlap():
    _, single = shaped([100e-9])
    _, double = shaped([100e-9, 100e-9])
    assert double.max() == pytest.approx(2 * single.max(), rel=1e-3)
    _, close = shaped([100e-9, 101e-9])
    assert close.max() == pytest.approx(2 * single.max(), rel=0.01)


def test_arrivals_are_seeded_and_at_the_rate():
    first = rate.arrival_times(2e6, 1000, seed=1)
    assert first == pytest.approx(rate.arrival_times(2e6, 1000, seed=1))
    assert not np.allclose(first, rate.arrival_times(2e6, 1000, seed=2))
    assert np.all(np.diff(first) > 0)
    assert np.mean(np.diff(first)) == pytest.approx(0.5e-6, rel=0.1)
    with pytest.raises(BenchError):
        rate.arrival_times(0, 10, seed=1)


# FIGURES
def test_train_figures_count_loss_and_baseline():
    arrivals = 2e-6 + 300e-9 * np.arange(40)
    arrivals[10] = arrivals[9] + 3e-9
    arrivals[20] = arrivals[19] + 3e-9
    time, out = train(arrivals, stop=arrivals[-1] + 1e-6)
    settled = time > arrivals[7] + 100e-9
    out[settled] += 0.002
    result = rate.train_figures(time, out, arrivals, 3e-3)
    assert result["arrivals"] == 40
    assert result["counts"] == 38
    assert result["count_loss_pct"] == pytest.approx(5.0)
    assert result["threshold_mv"] == pytest.approx(24.0)
    assert result["baseline_shift_mv"] == pytest.approx(2.0, abs=0.01)


def test_baseline_needs_quiet_gaps():
    arrivals = 2e-6 + 50e-9 * np.arange(40)
    time, out = train(arrivals)
    with pytest.raises(BenchError, match="follow a gap"):
        rate.baseline_shift(time, out, arrivals, BASE)


# SETTINGS AND INPUTS
def test_rate_setting():
    assert rate.rate_setting(None, {}) == 2e6
    assert rate.rate_setting(None, {"ISO_RATE": "1e6"}) == 1e6
    assert rate.rate_setting("4e6", {"ISO_RATE": "1e6"}) == 4e6
    for text in ("fast", "-1e6", "0"):
        with pytest.raises(BenchError):
            rate.rate_setting(text, {})


def test_garbled_record_fails():
    for name in ("rate_cut_short.dat", "text_in_number.dat"):
        with pytest.raises(BenchError):
            rate.model.columns(CASES / name, "time", ["out"])


def test_bench_without_signoff_fails():
    clean = {"PATH": "/usr/local/bin:/usr/bin:/bin"}
    command = [sys.executable, str(ROOT / "benches" / "rate.py")]
    run = subprocess.run(command, cwd=ROOT, env=clean, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "not set" in run.stderr
