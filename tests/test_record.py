"""tools/record.py: the bench figures of a signoff sim log, and a page from more than one run."""
import subprocess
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


TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
         "|---|---|---|---|---|---|---|---|\n"
         "| {about} | at most 2000 | {value} | ns | {where} | {value} | {value} | met |\n")


def run_folder(tmp_path, name, where, value):
    spec = tmp_path / name / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE.format(about="recharge", where=where, value=value))
    (spec / "values.csv").write_text(f"row,where,value,unit,netlist\ninit_recharge,{where},{value},ns,configured\n")
    log = tmp_path / f"{name}.log"
    log.write_text(f"recharge {where}: recharge_ns={value}\n")
    return spec.parent, log


def run_record(*arguments):
    script = Path(__file__).resolve().parents[1] / "tools" / "record.py"
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=30)


def test_a_second_run_joins_the_same_page(tmp_path):
    first, first_log = run_folder(tmp_path, "crossings", "tt_rc_high", "512.31")
    second, second_log = run_folder(tmp_path, "crossings_ss_cold", "ss_cold", "730.26")
    result = run_record(first, "make crossings", first_log, "--also", second, second_log)
    assert result.returncode == 0, result.stderr
    page = result.stdout
    assert page.count("| Row | Limit |") == 1
    assert "| recharge | at most 2000 | 512.31 | ns | tt_rc_high |" in page
    assert "| recharge | at most 2000 | 730.26 | ns | ss_cold |" in page
    assert "| init_recharge | ss_cold | 730.26 | ns | configured |" in page
    assert "| recharge | ss_cold | recharge_ns | 730.26 |" in page


def test_a_missing_second_run_fails(tmp_path):
    first, first_log = run_folder(tmp_path, "crossings", "tt_rc_high", "512.31")
    result = run_record(first, "make crossings", first_log, "--also", tmp_path / "absent", tmp_path / "absent.log")
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_tables_with_different_headers_fail():
    with pytest.raises(ValueError, match="different headers"):
        record.merge_tables([["| a |", "|---|", "| 1 |"], ["| b |", "|---|", "| 2 |"]])
