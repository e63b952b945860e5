import numpy as np
import pytest

from conftest import figures, run_cli, write_wrdata
from iso_measure import ripple
from iso_measure.wrdata import MeasureError

FREQUENCY = 1e6


def uneven_time(stop=12e-6):
    steps = 2e-9 * (1 + 0.5 * np.sin(np.arange(int(stop / 2e-9)) * 0.7))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


def record(out_amplitude, phase=0.7, time=None):
    time = uneven_time() if time is None else time
    angle = 2 * np.pi * FREQUENCY * time
    vdd = 1.8 + 0.01 * np.sin(angle)
    out = 0.9 + out_amplitude * np.sin(angle + phase)
    return time, vdd, out


@pytest.mark.parametrize("out_amplitude, expected_db", [(1e-3, 20), (0.5e-3, 26.0206), (3e-3, 10.4576)])
def test_known_ratio(out_amplitude, expected_db):
    result = ripple.measure(*record(out_amplitude), FREQUENCY, 5)
    assert result["rejection_db"] == pytest.approx(expected_db, abs=0.05)


def test_harmonic_and_start_transient_ignored():
    time, vdd, out = record(1e-3)
    out = out + 2e-3 * np.sin(4 * np.pi * FREQUENCY * time) + 0.05 * np.exp(-time / 0.5e-6)
    result = ripple.measure(time, vdd, out, FREQUENCY, 5)
    assert result["rejection_db"] == pytest.approx(20, abs=0.05)


def test_short_record_fails():
    time, vdd, out = record(1e-3, time=uneven_time(4e-6))
    with pytest.raises(MeasureError, match="too short"):
        ripple.measure(time, vdd, out, FREQUENCY, 5)


def test_flat_output_fails():
    time, vdd, out = record(0)
    with pytest.raises(MeasureError, match="on out"):
        ripple.measure(time, vdd, out, FREQUENCY, 5)


def test_cli_prints_rejection(tmp_path):
    time, vdd, out = record(1e-3)
    write_wrdata(tmp_path / "psrr.dat", ["time", "v(vdd)", "v(out)"], time, vdd, out)
    run = run_cli("ripple", "--file", "psrr.dat", "--freq-hz", 1e6, "--cycles", 5, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"rejection_db": pytest.approx(20, abs=0.05)}


def test_cli_missing_column_fails(tmp_path):
    time, vdd, out = record(1e-3)
    write_wrdata(tmp_path / "psrr.dat", ["time", "v(out)"], time, out)
    run = run_cli("ripple", "--file", "psrr.dat", "--freq-hz", 1e6, "--cycles", 5, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "vdd" in run.stderr
