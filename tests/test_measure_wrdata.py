import numpy as np
import pytest

from conftest import CASES, figures, run_cli, write_wrdata
from iso_measure import pulse, wrdata
from iso_measure.wrdata import MeasureError

GARBLED = {
    "text_in_number.dat": "not a number",
    "missing_field.dat": "1 fields",
    "extra_field.dat": "3 fields",
    "no_header.dat": "no vector names",
    "not_finite.dat": "non-finite",
    "backwards.dat": "runs backwards",
    "one_row.dat": "1 data rows",
    "empty.dat": "empty",
}


# READER
@pytest.mark.parametrize("name, message", sorted(GARBLED.items()))
def test_garbled_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.read(CASES / name, "time")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wrdata.read(tmp_path / "out.dat", "time")
    with pytest.raises(MeasureError, match="no such file"):
        pulse.from_file(tmp_path / "out.dat", 200e-9, 0.9)


def test_wrong_scale_fails():
    with pytest.raises(MeasureError, match="scale is time"):
        wrdata.read(CASES / "missing_field.dat", "frequency")


def test_missing_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "out.dat", ["time", "v(in)"], [0, 1e-9], [0.9, 0.9])
    with pytest.raises(MeasureError, match="no column out"):
        wrdata.read(path, "time").column("out")


def test_complex_vector_written_twice():
    ratio = wrdata.read(CASES / "complex_pair.dat", "frequency").complex_column("ratio")
    assert np.allclose(ratio, [100 - 1j, 50 - 50j, 10 - 10j])


def test_relative_name_under_signoff_dir(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "out.dat", ["time", "out"], [0, 1e-9], [0.9, 0.8])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wrdata.read("out.dat", "time").column("v(out)") == pytest.approx([0.9, 0.8])


# COMMAND LINE
@pytest.mark.parametrize("name", sorted(GARBLED))
def test_cli_garbled_file_fails(name):
    run = run_cli("pulse", "--file", CASES / name, "--step-ns", 200, "--vref", 0.9)
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert name in run.stderr


def test_cli_missing_file_fails(tmp_path):
    run = run_cli("settle", "--file", "powerup.dat", "--band-mv", 2, "--tail-us", 20, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "no such file" in run.stderr


def test_cli_bad_arguments_fail():
    for arguments in (["pulse", "--step-ns", 200], ["residual", "--files", "a.dat", "--step-ns", 200, "--spacing-ns", 40], ["ripple"]):
        run = run_cli(*arguments)
        assert run.returncode != 0
        assert figures(run.stdout) == {}
