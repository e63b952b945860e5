import numpy as np
import pytest

from conftest import figures, run_cli, write_wrdata
from iso_measure import pulse
from iso_measure.wrdata import MeasureError

STEP = 200e-9
TIME = np.arange(0, 800.05e-9, 0.1e-9)
SIGMA_PER_FWHM = 1 / (2 * np.sqrt(2 * np.log(2)))


def gaussian(peak, fwhm, centre=230e-9, base=0.9):
    sigma = fwhm * SIGMA_PER_FWHM
    return base + peak * np.exp(-((TIME - centre) ** 2) / (2 * sigma**2))


def triangle(peak, rise, fall, start=202e-9, base=0.9):
    up = np.clip((TIME - start) / rise, 0, 1)
    down = np.clip(1 - (TIME - start - rise) / fall, 0, 1)
    return base + peak * np.minimum(up, down)


# NOMINAL PULSES
def test_gaussian_peak_and_width():
    result = pulse.measure(TIME, gaussian(0.1, 15e-9), STEP, 0.9)
    assert result["peak_mv"] == pytest.approx(100, rel=0.01)
    assert result["fwhm_ns"] == pytest.approx(15, rel=0.01)
    assert result["baseline_mv"] == pytest.approx(0, abs=0.01)
    assert result["pulse_ok"] == 1


def test_triangle_width_is_exact():
    result = pulse.measure(TIME, triangle(0.06, 10e-9, 20e-9), STEP, 0.9)
    assert result["peak_mv"] == pytest.approx(60, rel=1e-3)
    assert result["fwhm_ns"] == pytest.approx(15, abs=0.01)
    assert result["pulse_ok"] == 1


def test_baseline_is_signed_against_vref():
    result = pulse.measure(TIME, gaussian(0.1, 15e-9, base=0.905), STEP, 0.9)
    assert result["baseline_mv"] == pytest.approx(5, abs=0.01)
    assert result["pulse_ok"] == 1
    result = pulse.measure(TIME, gaussian(0.1, 15e-9, base=0.88), STEP, 0.9)
    assert result["baseline_mv"] == pytest.approx(-20, abs=0.01)
    assert result["pulse_ok"] == 0


# FAILING PULSES STILL REPORT FIGURES
def test_wide_pulse_fails():
    result = pulse.measure(TIME, gaussian(0.1, 30e-9, centre=260e-9), STEP, 0.9)
    assert result["fwhm_ns"] == pytest.approx(30, rel=0.01)
    assert result["pulse_ok"] == 0


def test_small_pulse_fails():
    result = pulse.measure(TIME, gaussian(0.02, 15e-9), STEP, 0.9)
    assert result["peak_mv"] == pytest.approx(20, rel=0.01)
    assert result["pulse_ok"] == 0


def test_slow_return_fails():
    out = gaussian(0.1, 15e-9) + 0.005 * (TIME > 240e-9) * np.exp(-np.clip(TIME - 240e-9, 0, None) / 1e-6)
    result = pulse.measure(TIME, out, STEP, 0.9)
    assert result["pulse_ok"] == 0


def test_double_pulse_fails():
    out = gaussian(0.1, 15e-9) + gaussian(0.08, 15e-9, centre=300e-9, base=0)
    assert pulse.measure(TIME, out, STEP, 0.9)["pulse_ok"] == 0


# SWAPPED AND INVERTED EDGES
def test_falling_edge_before_pulse_fails():
    out = gaussian(0.1, 15e-9, centre=260e-9)
    out = out + 0.1 * np.clip(1 - (TIME - 199e-9) / 6e-9, 0, 1) * (TIME > 199e-9)
    result = pulse.measure(TIME, out, STEP, 0.9)
    assert result["pulse_ok"] == 0


def test_fall_then_rise_is_no_pulse():
    out = 0.9 + 0.1 * (TIME >= 199.9e-9) * np.clip(1 - (TIME - 200e-9) / 10e-9, 0, 1)
    out = out + 0.1 * np.clip((TIME - 300e-9) / 10e-9, 0, 1)
    with pytest.raises(MeasureError, match="no pulse"):
        pulse.measure(TIME, out, STEP, 0.9)


def test_inverted_pulse_is_no_pulse():
    upright = pulse.measure(TIME, gaussian(0.1, 15e-9), STEP, 0.9)
    inverted = 1.8 - gaussian(0.1, 15e-9)
    try:
        result = pulse.measure(TIME, inverted, STEP, 0.9)
    except MeasureError:
        return
    assert result["pulse_ok"] == 0
    assert result["fwhm_ns"] != pytest.approx(upright["fwhm_ns"], rel=0.1)


# RECORD LIMITS
def test_record_must_reach_return_check():
    short = TIME < 400e-9
    with pytest.raises(MeasureError, match="too short"):
        pulse.measure(TIME[short], gaussian(0.1, 15e-9)[short], STEP, 0.9)


def test_record_must_hold_baseline_window():
    late = TIME > 160e-9
    with pytest.raises(MeasureError, match="too short"):
        pulse.measure(TIME[late], gaussian(0.1, 15e-9)[late], STEP, 0.9)


# COMMAND LINE
def test_cli_reads_vref_from_environment(tmp_path):
    write_wrdata(tmp_path / "out.dat", ["time", "v(out)"], TIME, gaussian(0.1, 15e-9))
    run = run_cli("pulse", "--file", "out.dat", "--step-ns", 200, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VREF": "0.9"})
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert sorted(found) == ["baseline_mv", "fwhm_ns", "peak_mv", "pulse_ok"]
    assert found["peak_mv"] == pytest.approx(100, rel=0.01)
    assert found["fwhm_ns"] == pytest.approx(15, rel=0.01)
    assert found["pulse_ok"] == 1


def test_cli_option_overrides_environment(tmp_path):
    path = write_wrdata(tmp_path / "out.dat", ["time", "v(out)"], TIME, gaussian(0.1, 15e-9))
    run = run_cli("pulse", "--file", path, "--step-ns", 200, "--vref", 0.95, env={"SIGNOFF_VREF": "0.9"})
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["baseline_mv"] == pytest.approx(-50, abs=0.01)
    assert found["pulse_ok"] == 0


def test_cli_without_vref_fails(tmp_path):
    path = write_wrdata(tmp_path / "out.dat", ["time", "v(out)"], TIME, gaussian(0.1, 15e-9))
    run = run_cli("pulse", "--file", path, "--step-ns", 200)
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "SIGNOFF_VREF" in run.stderr


def test_cli_no_pulse_fails(tmp_path):
    path = write_wrdata(tmp_path / "out.dat", ["time", "v(out)"], TIME, 1.8 - gaussian(0.1, 15e-9))
    run = run_cli("pulse", "--file", path, "--step-ns", 200, "--vref", 0.9)
    assert run.returncode != 0
    assert figures(run.stdout) == {}
