import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("rate_table", ROOT / "tools" / "rate_table.py")
rate_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rate_table)

LINE = (
    "rate tt: rate_mcps=2, count_loss_pct=8.6, threshold_mv=24.671, noise_estimate_mv=3.0839, "
    "baseline_shift_mv=0.014134, arrivals=1000, counts=914"
)


def run(folder, *rates):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "rate_table.py"), str(folder), "make rate", *rates],
        capture_output=True,
        text=True,
        timeout=30,
    )


def test_table_holds_each_rate(tmp_path):
    (tmp_path / "2e6.log").write_text(LINE + "\nrow count_loss, met: 8.6 %\n")
    (tmp_path / "4e6.log").write_text(LINE.replace("count_loss_pct=8.6", "count_loss_pct=16.2") + "\n")
    result = run(tmp_path, "2e6", "4e6")
    assert result.returncode == 0
    rows = [line for line in result.stdout.splitlines() if line.startswith("| 2e6") or line.startswith("| 4e6")]
    assert rows[0].split(" | ")[2] == "8.6"
    assert rows[1].split(" | ")[2] == "16.2"
    assert "914" in rows[0]


def test_missing_or_garbled_run_is_recorded_and_fails(tmp_path):
    (tmp_path / "1e6.log").write_text(LINE.replace("counts=914", "counts=lots of") + "\n")
    result = run(tmp_path, "1e6", "3e6")
    assert result.returncode != 0
    assert "| 1e6 | | failed: cannot read" in result.stdout
    assert "| 3e6 | | failed:" in result.stdout


def test_line_without_a_figure_is_refused():
    with pytest.raises(ValueError, match="baseline_shift_mv"):
        rate_table.rate_figures(LINE.replace(", baseline_shift_mv=0.014134", ""))
