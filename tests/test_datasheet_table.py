import shutil
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402

CASE = CASES / "datasheet"
HEADER = ["row", "parameter", "min", "typ", "max", "limit", "unit", "netlist", "status"]


def table_rows(text):
    """{row name: {column: cell}} from the list-table."""
    rows, cells = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [line[len("   * - "):]]
            rows.append(cells)
        elif line.startswith("     -") and cells is not None:
            cells.append(line[len("     - "):])
    assert rows[0] == HEADER
    return {cells[0].strip("`"): dict(zip(HEADER, cells)) for cells in rows[1:]}


def generate(tmp_path, values=CASE / "values.csv", config=CASE / "config.toml"):
    out = tmp_path / "table.rst"
    code = datasheet_table.main(["--values", str(values), "--config", str(config), "--root", str(CASE),
                                 "--date", "2026-12-22", "--command", "signoff run signoff/iso_baseline.toml",
                                 "--out", str(out)])
    return code, out


# KNOWN FIGURES
def test_min_typ_max_over_the_corners(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    rows = table_rows(out.read_text())
    # the tt figure sits between the others, and the largest comes first in the file for fwhm
    assert [rows["ac_gain"][key] for key in ("min", "typ", "max")] == ["14.5", "17.5", "19.25"]
    assert [rows["fwhm"][key] for key in ("min", "typ", "max")] == ["18", "21", "26.5"]
    assert [rows["offset"][key] for key in ("min", "typ", "max")] == ["0.2", "0.3", "0.45"]


def test_limits_and_status(tmp_path):
    rows = table_rows(generate(tmp_path)[1].read_text())
    assert (rows["ac_gain"]["limit"], rows["ac_gain"]["status"]) == ("at least 14", "met")
    assert (rows["fwhm"]["limit"], rows["fwhm"]["status"]) == ("at most 25", "unmet")
    assert (rows["peak_window"]["limit"], rows["peak_window"]["status"]) == ("82.7 to 153.5", "unmet")
    assert rows["count_loss"]["status"] == "unmet (stretch)"


def test_typ_of_several_tt_conditions_and_of_mismatch(tmp_path):
    rows = table_rows(generate(tmp_path)[1].read_text())
    assert rows["peak_window"]["typ"] == "118 to 120"
    assert "csa\\_base=0.6; csa\\_base=1.2" in rows["peak_window"]["parameter"]
    assert [rows["baseline_mc"][key] for key in ("min", "typ", "max")] == ["-7.5", "", "10.25"]
    assert "3sigma of 30 samples" in rows["baseline_mc"]["parameter"]


def test_netlist_column(tmp_path):
    rows = table_rows(generate(tmp_path)[1].read_text())
    assert rows["ac_gain"]["netlist"] == "extracted"
    assert rows["offset"]["netlist"] == "schematic"
    assert rows["model_peak"]["netlist"] == "model"


def test_row_with_no_figure_is_not_built(tmp_path):
    text = generate(tmp_path)[1].read_text()
    rows = table_rows(text)
    assert list(rows) == ["ac_gain", "fwhm", "offset", "model_peak", "count_loss", "peak_window", "baseline_mc"]
    assert rows["model_peak"]["status"] == "not built"
    assert rows["model_peak"]["limit"] == "at most 10"


def test_run_is_named(tmp_path):
    text = generate(tmp_path)[1].read_text()
    assert "from ``signoff run signoff/iso_baseline.toml`` on 2026-12-22" in text


def test_schematic_kit_cells_beside_the_drawn_block(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASE / "values.csv").read_text().replace("ac_gain,tt,17.5,dB,configured", "ac_gain,tt,17.5,dB,schematic"))
    rows = table_rows(generate(tmp_path, values)[1].read_text())
    assert rows["ac_gain"]["netlist"] == "extracted and schematic"


# BROKEN INPUTS
def test_garbled_line_fails(tmp_path, capsys):
    code, out = generate(tmp_path, CASE / "values_garbled.csv")
    assert code != 0
    assert not out.exists()
    assert "values_garbled.csv:6: value '21 ns' is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("fwhm,tt,21,ns", "4 fields"),
    ("fwhm,tt,21,ns,configured,extra", "6 fields"),
    ("width,tt,21,ns,configured", "row width is in no configuration"),
    ("fwhm,slow_cold,21,ns,configured", "names no corner"),
    ("fwhm,tt,21,us,configured", "unit 'us'"),
    ("fwhm,tt,21,ns,guessed", "netlist 'guessed'"),
    ("fwhm,tt,nan,ns,configured", "not finite"),
])
def test_bad_line_fails(tmp_path, capsys, line, message):
    values = tmp_path / "values.csv"
    values.write_text((CASE / "values.csv").read_text().replace("fwhm,tt,21,ns,configured", line))
    code, out = generate(tmp_path, values)
    assert code != 0
    assert not out.exists()
    assert message in capsys.readouterr().err


def test_missing_or_empty_values_fail(tmp_path, capsys):
    assert generate(tmp_path, tmp_path / "values.csv")[0] != 0
    assert "no such file" in capsys.readouterr().err
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    assert generate(tmp_path, empty)[0] != 0
    assert "empty file" in capsys.readouterr().err
    headless = tmp_path / "headless.csv"
    headless.write_text("ac_gain,tt,17.5,dB,configured\n")
    assert generate(tmp_path, headless)[0] != 0
    assert "header" in capsys.readouterr().err


def test_missing_deck_fails(tmp_path, capsys):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    (folder / "composed.sp").unlink()
    out = tmp_path / "table.rst"
    code = datasheet_table.main(["--values", str(folder / "values.csv"), "--config", str(folder / "config.toml"),
                                 "--root", str(folder), "--date", "2026-12-22", "--command", "signoff run",
                                 "--out", str(out)])
    assert code != 0
    assert "composed.sp is missing" in capsys.readouterr().err


def test_date_must_be_a_day():
    with pytest.raises(SystemExit):
        datasheet_table.main(["--date", "yesterday", "--command", "signoff run"])
