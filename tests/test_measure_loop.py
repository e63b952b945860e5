import numpy as np
import pytest

from conftest import figures, run_cli, write_wrdata
from iso_measure import loop
from iso_measure.wrdata import MeasureError

FREQUENCY = np.logspace(2, 9, 281)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def three_pole(gain, first, second, third):
    return two_pole(gain, first, second) / (1 + 1j * FREQUENCY / third)


def two_pole_crossover(gain, first, second):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    return np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))


def two_pole_margin(gain, first, second):
    crossing = two_pole_crossover(gain, first, second)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


# ONE CODE AGAINST THE ANALYTIC RESULT
@pytest.mark.parametrize("gain, first, second", [(100, 1e3, 2e6), (1000, 500, 1e6), (30, 1e4, 3e5)])
def test_two_pole_margin(gain, first, second):
    ratio = two_pole(gain, first, second)
    result = loop.crossover(FREQUENCY, ratio)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(abs(ratio[0])), abs=1e-6)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.2)
    assert result["crossover_hz"] == pytest.approx(two_pole_crossover(gain, first, second), rel=0.01)
    assert result["pm_deg"] == pytest.approx(two_pole_margin(gain, first, second), abs=0.3)


def test_margin_below_zero_after_unwrap():
    s = 1j * FREQUENCY
    ratio = 1000 / (1 + s / 1e4) ** 3
    crossing = 1e4 * np.sqrt(1000 ** (2 / 3) - 1)
    result = loop.crossover(FREQUENCY, ratio)
    assert result["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(crossing / 1e4)), abs=0.5)
    assert result["pm_deg"] < 0


def test_starts_below_unity_fails():
    with pytest.raises(MeasureError, match="no gain"):
        loop.crossover(FREQUENCY, two_pole(0.8, 1e3, 1e6))


def test_never_crosses_unity_fails():
    s = 1j * FREQUENCY
    with pytest.raises(MeasureError, match="never falls"):
        loop.crossover(FREQUENCY, 100 * (1 + s / 1e5) / (1 + s / 1e3))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative feedback"):
        loop.crossover(FREQUENCY, -two_pole(100, 1e3, 2e6))


# EIGHT CODES
# A third pole at 300 MHz puts the -180 degree point in the band and moves
# each phase margin by less than 0.1 degree.
THIRD = 3e8


def code_parameters(worst_code, low_gain_code, fast_code):
    parameters = {}
    for code in range(8):
        gain = 60 if code == low_gain_code else 100 + 10 * code
        first = 3e3 if code == fast_code else 1e3
        second = 3e5 if code == worst_code else 2e6
        parameters[code] = (gain, first, second)
    return parameters


def codes(worst_code, low_gain_code, fast_code):
    parameters = code_parameters(worst_code, low_gain_code, fast_code)
    return {code: (FREQUENCY, three_pole(*values, THIRD)) for code, values in parameters.items()}


@pytest.mark.parametrize("worst_code, low_gain_code, fast_code", [(0, 7, 3), (7, 0, 5), (4, 2, 0), (2, 4, 7)])
def test_worst_over_codes(worst_code, low_gain_code, fast_code):
    parameters = code_parameters(worst_code, low_gain_code, fast_code)
    margins = {code: two_pole_margin(*values) for code, values in parameters.items()}
    crossings = [two_pole_crossover(*values) for values in parameters.values()]
    low_gain = abs(two_pole(*parameters[low_gain_code])[0])

    result = loop.measure(codes(worst_code, low_gain_code, fast_code))
    assert result["pm_deg"] == pytest.approx(margins[worst_code], abs=0.3)
    assert result["pm_deg"] == pytest.approx(min(margins.values()), abs=0.3)
    assert result["pm_mid_deg"] == pytest.approx(margins[4], abs=0.3)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(low_gain), abs=0.01)
    assert result["crossover_mhz"] == pytest.approx(max(crossings) / 1e6, rel=0.01)


# GAIN MARGIN AND PEAKING
def test_gain_margin_three_equal_poles():
    # phase is -180 degrees where w = sqrt(3) p, and |T| there is A / 8
    ratio = 4 / (1 + 1j * FREQUENCY / 1e5) ** 3
    crossing = 1e5 * np.sqrt(4 ** (2 / 3) - 1)
    result = loop.margins(FREQUENCY, ratio, crossing)
    assert result["gm_db"] == pytest.approx(20 * np.log10(8 / 4), abs=0.05)


def test_no_phase_crossing_fails():
    ratio = two_pole(100, 1e3, 2e6)
    with pytest.raises(MeasureError, match="gain margin"):
        loop.margins(FREQUENCY, ratio, two_pole_crossover(100, 1e3, 2e6))


@pytest.mark.parametrize("damping", [0.2, 0.35, 0.5])
def test_peaking_second_order(damping):
    # closed loop s^2 + s (p1 + p2) + (1 + A) p1 p2, solved for p2 at the given damping
    gain, first = 1000.0, 1e3
    k = 4 * damping**2 * (1 + gain) * first
    second = ((k - 2 * first) + np.sqrt((k - 2 * first) ** 2 - 4 * first**2)) / 2
    natural = np.sqrt((1 + gain) * first * second)
    ratio = three_pole(gain, first, second, 1e3 * natural)
    expected = gain / (1 + gain) / (2 * damping * np.sqrt(1 - damping**2))
    result = loop.margins(FREQUENCY, ratio, natural)
    assert result["peaking_db"] == pytest.approx(20 * np.log10(expected), abs=0.1)


@pytest.mark.parametrize("low_code, high_code", [(1, 6), (6, 1)])
def test_worst_gain_margin_and_peaking_over_codes(low_code, high_code):
    ratios = codes(0, 7, 3)
    ratios[low_code] = (FREQUENCY, three_pole(100, 1e3, 2e6, 2e7))
    ratios[high_code] = (FREQUENCY, three_pole(100, 1e3, 2e6, 6e7))
    low = loop.margins(FREQUENCY, ratios[low_code][1], two_pole_crossover(100, 1e3, 2e6))
    high = loop.margins(FREQUENCY, ratios[high_code][1], two_pole_crossover(100, 1e3, 2e6))
    assert low["gm_db"] < high["gm_db"]

    result = loop.measure(ratios)
    assert result["gm_db"] == pytest.approx(low["gm_db"], abs=1e-9)
    others = [loop.margins(FREQUENCY, ratio, 1)["peaking_db"] for frequency, ratio in ratios.values()]
    assert result["peaking_db"] == pytest.approx(max(others), abs=1e-9)


def test_missing_code_fails():
    ratios = codes(0, 7, 3)
    del ratios[5]
    with pytest.raises(MeasureError, match="missing \\[5\\]"):
        loop.measure(ratios)


def test_one_bad_code_fails_all():
    ratios = codes(0, 7, 3)
    ratios[6] = (FREQUENCY, three_pole(0.5, 1e3, 2e6, THIRD))
    with pytest.raises(MeasureError, match="code 6"):
        loop.measure(ratios)


# FILES AND COMMAND LINE
def write_codes(folder, ratios):
    names = []
    for code, (frequency, ratio) in ratios.items():
        path = folder / f"loop{code}.dat"
        write_wrdata(path, ["frequency", "ratio_re", "ratio_im"], frequency, ratio.real, ratio.imag)
        names.append(path.name)
    return names


def test_cli_prints_six_figures(tmp_path):
    names = write_codes(tmp_path, codes(7, 0, 5))
    run = run_cli("loop", "--files", *reversed(names), env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert sorted(found) == ["crossover_mhz", "dc_gain_db", "gm_db", "peaking_db", "pm_deg", "pm_mid_deg"]
    assert found["pm_deg"] == pytest.approx(two_pole_margin(170, 1e3, 3e5), abs=0.3)


def test_cli_missing_code_fails(tmp_path):
    names = write_codes(tmp_path, codes(0, 7, 3))
    run = run_cli("loop", "--files", *names[:7], env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "missing [7]" in run.stderr


def test_cli_missing_file_fails(tmp_path):
    names = write_codes(tmp_path, codes(0, 7, 3))
    (tmp_path / "loop2.dat").unlink()
    run = run_cli("loop", "--files", *names, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "loop2.dat" in run.stderr


def test_cli_repeated_code_fails(tmp_path):
    names = write_codes(tmp_path, codes(0, 7, 3))
    run = run_cli("loop", "--files", *names, "loop3.dat", env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert figures(run.stdout) == {}


def test_cli_code_that_never_crosses_fails(tmp_path):
    ratios = codes(0, 7, 3)
    s = 1j * FREQUENCY
    ratios[1] = (FREQUENCY, 100 * (1 + s / 1e5) / (1 + s / 1e3))
    names = write_codes(tmp_path, ratios)
    run = run_cli("loop", "--files", *names, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "code 1" in run.stderr
