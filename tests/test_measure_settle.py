import numpy as np
import pytest

from conftest import figures, run_cli, write_wrdata
from iso_measure import settle
from iso_measure.wrdata import MeasureError

TIME = np.arange(0, 400.01e-6, 50e-9)
BAND = 2e-3
TAIL = 20e-6


def rising(final=0.9, constant=30e-6):
    return final * (1 - np.exp(-TIME / constant))


@pytest.mark.parametrize("constant", [10e-6, 30e-6, 60e-6])
def test_exponential_settle(constant):
    # a slow rise is still short of 0.9 V over the tail, which lowers the final value
    stop = TIME[-1]
    shortfall = 0.9 * constant / TAIL * (np.exp(-(stop - TAIL) / constant) - np.exp(-stop / constant))
    expected = constant * np.log(0.9 / (BAND + shortfall))
    result = settle.measure(TIME, rising(constant=constant), BAND, TAIL)
    assert result["settle_us"] == pytest.approx(1e6 * expected, rel=0.001)


def test_settle_from_above():
    out = 0.9 + 0.2 * np.exp(-TIME / 20e-6)
    result = settle.measure(TIME, out, BAND, TAIL)
    assert result["settle_us"] == pytest.approx(20 * np.log(0.2 / BAND), rel=0.005)


def test_late_glitch_sets_settle_time():
    out = rising() + 5e-3 * ((TIME > 300e-6) & (TIME < 301e-6))
    result = settle.measure(TIME, out, BAND, TAIL)
    assert result["settle_us"] == pytest.approx(301, abs=0.1)


def test_not_settled_in_tail_fails():
    with pytest.raises(MeasureError, match="not settled"):
        settle.measure(TIME, rising(constant=150e-6), BAND, TAIL)


def test_short_record_fails():
    keep = TIME < 35e-6
    with pytest.raises(MeasureError, match="shorter"):
        settle.measure(TIME[keep], rising(constant=2e-6)[keep], BAND, TAIL)


def test_flat_record_fails():
    with pytest.raises(MeasureError, match="never leaves"):
        settle.measure(TIME, np.full_like(TIME, 0.9), BAND, TAIL)


def test_cli_prints_settle_time(tmp_path):
    write_wrdata(tmp_path / "powerup.dat", ["time", "v(out)"], TIME, rising())
    run = run_cli("settle", "--file", "powerup.dat", "--band-mv", 2, "--tail-us", 20, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"settle_us": pytest.approx(30 * np.log(450), rel=0.005)}


def test_cli_unsettled_fails(tmp_path):
    write_wrdata(tmp_path / "powerup.dat", ["time", "v(out)"], TIME, rising(constant=150e-6))
    run = run_cli("settle", "--file", "powerup.dat", "--band-mv", 2, "--tail-us", 20, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert figures(run.stdout) == {}


# CODE STEP AFTER POWER-UP
STEP = 200e-6


def stepped(ramp_constant, code_constant, jump=0.15):
    out = rising(constant=ramp_constant)
    after = TIME >= STEP
    out[after] += jump * np.exp(-(TIME[after] - STEP) / code_constant)
    return out


@pytest.mark.parametrize("ramp_constant, code_constant", [(10e-6, 20e-6), (15e-6, 8e-6)])
def test_code_step_takes_the_worse_settle(ramp_constant, code_constant):
    result = settle.measure_step(TIME, stepped(ramp_constant, code_constant), BAND, TAIL, STEP)
    ramp = 1e6 * ramp_constant * np.log(0.9 / BAND)
    code = 1e6 * code_constant * np.log(0.15 / BAND)
    assert result["ramp_settle_us"] == pytest.approx(ramp, rel=0.005)
    assert result["code_settle_us"] == pytest.approx(code, rel=0.005)
    assert result["settle_us"] == pytest.approx(max(ramp, code), rel=0.005)


def test_code_step_counts_from_the_step():
    result = settle.measure_step(TIME, stepped(10e-6, 10e-6, jump=-0.15), BAND, TAIL, STEP)
    assert result["code_settle_us"] == pytest.approx(10 * np.log(0.15 / BAND), rel=0.005)


def test_code_step_without_a_move_fails():
    with pytest.raises(MeasureError, match="never leaves"):
        settle.measure_step(TIME, rising(constant=10e-6), BAND, TAIL, STEP)


def test_ramp_unsettled_at_the_step_fails():
    with pytest.raises(MeasureError, match="not settled"):
        settle.measure_step(TIME, stepped(60e-6, 10e-6), BAND, TAIL, STEP)


def test_code_step_too_late_fails():
    with pytest.raises(MeasureError, match="tail"):
        settle.measure_step(TIME, stepped(10e-6, 10e-6), BAND, TAIL, 390e-6)


def test_cli_code_step(tmp_path):
    write_wrdata(tmp_path / "powerup.dat", ["time", "v(out)"], TIME, stepped(10e-6, 20e-6))
    run = run_cli("settle", "--file", "powerup.dat", "--band-mv", 2, "--tail-us", 20, "--step-us", 200,
                  env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert set(found) == {"settle_us", "ramp_settle_us", "code_settle_us"}
    assert found["settle_us"] == pytest.approx(20 * np.log(0.15 / BAND), rel=0.005)
