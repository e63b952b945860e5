"""tools/record.py: the bench figures of a signoff sim log."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import record  # noqa: E402


def write(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return log


def test_reads_every_figure_of_a_bench_line(tmp_path):
    log = write(tmp_path, "op tt: slew_ua=1.0373, follower_na=10.019\n"
                          "typ ss_hot csa_base=0.6: peak_mv=132.19, pulse_ok=1\n"
                          "row offset, met: 0.38 mV (at most 0.5) at ff_hot\n"
                          "Not a sign-off. Configured netlists; runs in build/x\n")
    assert record.bench_figures(log) == [
        ("op", "tt", "slew_ua", "1.0373"),
        ("op", "tt", "follower_na", "10.019"),
        ("typ", "ss_hot csa_base=0.6", "peak_mv", "132.19"),
        ("typ", "ss_hot csa_base=0.6", "pulse_ok", "1"),
    ]


def test_reads_a_mismatch_summary(tmp_path):
    log = write(tmp_path, "mc tt mismatch: out_late=0.89409..0.91067(sigma 0.0029), baseline_error_mv=-5.9098..10.665(sigma 2.9)\n")
    assert record.bench_figures(log) == [
        ("mc", "tt mismatch", "out_late", "0.89409..0.91067(sigma 0.0029)"),
        ("mc", "tt mismatch", "baseline_error_mv", "-5.9098..10.665(sigma 2.9)"),
    ]


def test_a_figure_that_cannot_be_read_fails(tmp_path):
    log = write(tmp_path, "op tt: slew_ua=1.0373, follower na 10\n")
    with pytest.raises(ValueError, match="cannot read"):
        record.bench_figures(log)


def test_a_log_with_no_bench_line_fails(tmp_path):
    log = write(tmp_path, "Not a sign-off.\n")
    with pytest.raises(ValueError, match="no bench figures"):
        record.bench_figures(log)
