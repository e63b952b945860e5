import struct
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata

sys.path.insert(0, str(ROOT / "tools"))
import curves  # noqa: E402
from curves import CurveError  # noqa: E402


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def fake_run(folder):
    """A run folder shaped like signoff sim's, with small made-up waveforms."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    time = np.linspace(0, 800e-9, 801)
    frequency = np.logspace(4, 9, 51)
    for corner in curves.CORNERS:
        for bench in ("typ", "ac_curve", "psrr_curve"):
            (spec / bench / corner).mkdir(parents=True)
        pulse = 0.9 + 0.1 * np.exp(-(((time - 215e-9) / 10e-9) ** 2))
        write_wrdata(spec / "typ" / corner / "out.dat", ["time", "v(out)"], time, pulse)
        write_wrdata(spec / "ac_curve" / corner / "gain.dat", ["frequency", "gain_db"], frequency, 18 - np.log10(frequency))
        write_wrdata(spec / "psrr_curve" / corner / "rejection.dat", ["frequency", "rejection_db"], frequency, 30 - np.log10(frequency))
    (spec / "loop" / "tt").mkdir(parents=True)
    for code in range(8):
        ratio = 100 / (1 + 1j * frequency / 1e3)
        write_wrdata(spec / "loop" / "tt" / f"loop{code}.dat", ["frequency", "ratio_re", "ratio_im"], frequency, ratio.real, ratio.imag)
    (spec / "linearity" / "tt").mkdir(parents=True)
    amplitude = np.array([3, 10, 30, 100, 300])
    write_wrdata(spec / "linearity" / "tt" / "linearity.dat", ["amplitude_mv", "peak_mv", "shift_mv"],
                 amplitude, 4 * amplitude, -0.001 * amplitude)
    return folder


# KNOWN ANSWERS
def test_loop_curve_of_one_pole():
    frequency = np.array([10.0, 1e3, 1e5])
    gain_db, phase_deg = curves.loop_curve(100 / (1 + 1j * frequency / 1e3))
    assert gain_db[0] == pytest.approx(40, abs=0.01)
    assert gain_db[1] == pytest.approx(40 - 10 * np.log10(2), abs=0.01)
    assert phase_deg[1] == pytest.approx(-45, abs=0.01)
    assert phase_deg[2] == pytest.approx(-89.4, abs=0.1)


def test_linear_reference_scales_from_the_nominal_step():
    reference = curves.linear_reference([3, 30, 300], [12, 118, 500])
    assert reference == pytest.approx([11.8, 118, 1180])
    with pytest.raises(CurveError, match="no 30 mV step"):
        curves.linear_reference([3, 300], [12, 500])


@pytest.mark.parametrize("name", ["rate.csv", "rate.md"])
def test_rate_table(name):
    table = curves.read_rate(CASES / name)
    assert table["rate"][0] == 1e5
    assert table["rate"][-1] == 4e6
    assert table["count_loss_pct"][-1] == 15.2
    assert table["baseline_shift_mv"][-1] == 0.66


# BROKEN INPUTS
def test_rate_garbled_fails():
    with pytest.raises(CurveError, match="rate_garbled.csv:3: not a number"):
        curves.read_rate(CASES / "rate_garbled.csv")


@pytest.mark.parametrize("text, message", [
    ("rate,count_loss_pct\n1e5,0.4\n2e6,7.9\n", "no table with the columns"),
    ("rate,count_loss_pct,baseline_shift_mv\n2e6,7.9,0.31\n1e5,0.4,0.02\n", "not positive and increasing"),
    ("rate,count_loss_pct,baseline_shift_mv\n2e6,7.9,0.31\n", "1 rows"),
    ("rate,count_loss_pct,baseline_shift_mv\n1e5,0.4\n2e6,7.9,0.31\n", "2 fields"),
    ("", "no table"),
])
def test_rate_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "rate.csv"
    path.write_text(text)
    with pytest.raises(CurveError, match=message):
        curves.read_rate(path)
    with pytest.raises(CurveError, match="no such file"):
        curves.read_rate(tmp_path / "missing.csv")


def test_missing_data_file_fails(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "typ" / "ss_cold" / "out.dat").unlink()
    code = curves.main([str(run), "--name", "test", "--out", str(tmp_path / "png"), "--only", "typ"])
    assert code != 0
    assert "ss_cold/out.dat: no such file" in capsys.readouterr().err
    assert not (tmp_path / "png" / "typ_pulse.png").exists()


def test_garbled_data_file_fails(tmp_path, capsys):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "ac_curve" / "ff_hot" / "gain.dat").write_text(" frequency gain_db\n 1e4 18\n 2e4 eighteen\n")
    assert curves.main([str(run), "--name", "test", "--out", str(tmp_path / "png")]) != 0
    assert "not a number" in capsys.readouterr().err
    assert not (tmp_path / "png").exists()


def test_bench_in_no_run_or_in_two_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    with pytest.raises(CurveError, match="no run folder holds the bench loop"):
        curves.bench_folder([tmp_path / "other"], "loop")
    twin = fake_run(tmp_path / "twin")
    with pytest.raises(CurveError, match="more than one run folder"):
        curves.bench_folder([run, twin], "loop")


def test_folder_without_values_is_no_run(tmp_path):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(CurveError, match="no signoff sim run folder"):
        curves.draw([run], ["loop"], "test", tmp_path / "png")


# PICTURES
def test_every_curve_is_drawn_at_600_by_400(tmp_path):
    run = fake_run(tmp_path / "run")
    code = curves.main([str(run), "--name", "make curves", "--out", str(tmp_path / "png"), "--rate", str(CASES / "rate.csv")])
    assert code == 0
    names = sorted(path.name for path in (tmp_path / "png").iterdir())
    assert names == ["ac_gain.png", "linearity.png", "loop_gain.png", "rate.png", "supply_rejection.png", "typ_pulse.png"]
    for name in names:
        assert png_size(tmp_path / "png" / name) == (600, 400)


def test_caption_names_the_run(tmp_path):
    run = fake_run(tmp_path / "run")
    chart = curves.loop_gain(run, "make curves, run folder build/curves/tt")
    texts = [text.get_text() for text in chart.texts]
    assert "make curves, run folder build/curves/tt" in texts
    assert [len(axis.lines) for axis in chart.axes] == [4, 4]  # three codes and the 0 dB or -180 degree line
