import numpy as np
import pytest

from conftest import figures, run_cli, write_wrdata
from iso_measure import train
from iso_measure.wrdata import MeasureError

STEP = 200e-9
SPACING = 40e-9
TIME = np.arange(0, 500.05e-9, 0.1e-9)


def shaped(start, peak, residual):
    # rises in 5 ns, then decays to the given share of the peak 40 ns later
    decay = -40e-9 / np.log(residual)
    since = TIME - start
    rise = np.clip(since / 5e-9, 0, 1)
    return peak * rise * np.exp(-np.clip(since - 5e-9, 0, None) / decay)


def runs(residuals, peaks=(0.1, 0.09, 0.11), base=0.9):
    records = []
    for count in range(1, len(residuals) + 1):
        out = np.full_like(TIME, base)
        for index in range(count):
            share = residuals[index] if index == count - 1 else 1e-6
            out += shaped(STEP + index * SPACING, peaks[index], share)
        records.append((TIME, out))
    return records


# WORST OF THREE
@pytest.mark.parametrize(
    "residuals",
    [(0.12, 0.05, 0.08), (0.05, 0.08, 0.12), (0.05, 0.12, 0.08)],
)
def test_worst_residual_in_any_position(residuals):
    result = train.measure(runs(residuals), STEP, SPACING)
    assert result["residual_pct"] == pytest.approx(12, rel=0.01)


def test_residual_is_share_of_own_peak():
    result = train.measure(runs((0.02, 0.02, 0.06), peaks=(0.1, 0.05, 0.02)), STEP, SPACING)
    assert result["residual_pct"] == pytest.approx(6, rel=0.01)


def test_undershoot_counts_as_residual():
    records = runs((0.02, 0.02, 0.02))
    time, out = records[1]
    records[1] = (time, out - 0.009 * (time > 280e-9))
    result = train.measure(records, STEP, SPACING)
    assert result["residual_pct"] == pytest.approx(100 * (0.009 - 0.0018) / 0.09, rel=0.02)


# FAILURES
def test_missing_pulse_fails():
    records = runs((0.05, 0.05, 0.05))
    records[2] = (TIME, np.full_like(TIME, 0.9) - shaped(STEP + 2 * SPACING, 0.05, 0.1))
    with pytest.raises(MeasureError, match="pulse 3"):
        train.measure(records, STEP, SPACING)


def test_short_record_fails():
    records = runs((0.05, 0.05, 0.05))
    keep = TIME < 300e-9
    records[2] = (TIME[keep], records[2][1][keep])
    with pytest.raises(MeasureError, match="too short"):
        train.measure(records, STEP, SPACING)


# COMMAND LINE
def test_cli_prints_worst(tmp_path):
    for count, (time, out) in enumerate(runs((0.05, 0.08, 0.03)), start=1):
        write_wrdata(tmp_path / f"train{count}.dat", ["time", "v(out)"], time, out)
    run = run_cli(
        "residual", "--files", "train1.dat", "train2.dat", "train3.dat", "--step-ns", 200, "--spacing-ns", 40,
        env={"SIGNOFF_DIR": str(tmp_path)},
    )
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"residual_pct": pytest.approx(8, rel=0.01)}


def test_cli_missing_file_fails(tmp_path):
    for count, (time, out) in enumerate(runs((0.05, 0.08, 0.03))[:2], start=1):
        write_wrdata(tmp_path / f"train{count}.dat", ["time", "v(out)"], time, out)
    run = run_cli(
        "residual", "--files", "train1.dat", "train2.dat", "train3.dat", "--step-ns", 200, "--spacing-ns", 40,
        env={"SIGNOFF_DIR": str(tmp_path)},
    )
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "train3.dat" in run.stderr
