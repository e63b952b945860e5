import importlib.util
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, figures

BENCHES = ROOT / "benches"


def load(name):
    path = BENCHES / f"{name}.py"
    module = sys.modules.get(name)
    if module is not None and getattr(module, "__file__", None) == str(path):
        return module
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


bench = load("model")
BenchError = bench.BenchError

NETLIST = """* The cells of bench model
* iso_baseline, extracted by Magic
.subckt iso_baseline in out vss
X0 in dif vss sky130_fd_pr__res_high_po_0p35 l=10
X1 dif out vss sky130_fd_pr__res_high_po_0p35 l=10
.ends iso_baseline
"""


# FIXTURE AND NETLIST
@pytest.mark.parametrize(
    "text, value", [("100f", 1e-13), ("20k", 2e4), ("1meg", 1e6), ("2.5n", 2.5e-9), ("290n", 2.9e-7), ("1.2", 1.2)]
)
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(BenchError, match="not a SPICE number"):
        bench.spice_number("k20")


def test_fixture_values():
    text = bench.FIXTURE.read_text()
    assert bench.fixture_value(text, "cload", "out", "0") == pytest.approx(100e-15)
    assert bench.fixture_value(text, "rcsa", "csa", "in") == pytest.approx(20e3)
    assert bench.csa_step(text) == pytest.approx((0.03, 2.5e-9, 290e-9))


def test_fixture_without_load_or_step_fails():
    with pytest.raises(BenchError, match="no cload"):
        bench.fixture_value("rcsa csa in 20k\n", "cload", "out", "0")
    with pytest.raises(BenchError, match="CSA step"):
        bench.csa_step("bcsa csa_step 0 v = {csa_base} + 0.03*exp(-time/290n)\n")


def test_expose_adds_ports():
    text = bench.expose(NETLIST, ("dif",))
    assert ".subckt iso_baseline in out vss dif" in text
    assert bench.netlist_origin(text) == "iso_baseline, extracted by Magic"


@pytest.mark.parametrize("nets, message", [(("ref",), "no net ref"), (("out",), "already has ports out")])
def test_expose_rejects_bad_nets(nets, message):
    with pytest.raises(BenchError, match=message):
        bench.expose(NETLIST, nets)


def test_netlist_without_shaper_fails():
    for function in (lambda text: bench.expose(text, ("dif",)), bench.netlist_origin, bench.check_cells):
        with pytest.raises(BenchError):
            function(".subckt iso_bias a b\n.ends\n")


# BLOCK FITS
def test_fit_ota_known_curve():
    drive = np.linspace(-0.3, 0.3, 301)
    held = -16e-6 * np.tanh(160e-6 * drive / 16e-6)
    open_level = 0.74 - 0.5 * np.tanh(25 * drive / 0.5)
    load_level = np.linspace(0.69, 0.79, 21)
    load_current = -(load_level - 0.74) / 160e3
    fit = bench.fit_ota(drive, held, open_level, load_level, load_current)
    assert fit["ota_gm"] == pytest.approx(160e-6, rel=0.01)
    assert fit["ota_current"] == pytest.approx(16e-6, rel=0.01)
    assert fit["r_ota"] == pytest.approx(160e3, rel=0.01)
    assert fit["ota_low"] < fit["ota_high"]


def test_fit_ota_swapped_inputs_fail():
    drive = np.linspace(-0.3, 0.3, 301)
    held = 16e-6 * np.tanh(10 * drive)
    level = np.linspace(0.69, 0.79, 21)
    with pytest.raises(BenchError, match="OTA fit"):
        bench.fit_ota(drive, held, 0.74 - 0.5 * np.tanh(25 * drive), level, -(level - 0.74) / 160e3)


def test_fit_slew_known_limits():
    gate = np.linspace(0, 1.8, 361)
    drive = 6e-6 * (0.74 - gate)
    net = np.where(drive > 0, 1e-6 * np.tanh(drive / 1e-6), 1e-6 * np.tanh(drive / 1e-6))
    sr = np.linspace(0.63, 0.73, 21)
    fit = bench.fit_slew(gate, net, 0.74, sr, -(sr - 0.68) / 150e3, 0.68)
    assert fit["slew_up"] == pytest.approx(2e-6, rel=0.01)
    assert fit["slew_down"] == pytest.approx(1e-6, rel=0.01)
    assert fit["slew_gm"] == pytest.approx(6e-6, rel=0.01)
    assert fit["r_sr"] == pytest.approx(150e3, rel=0.01)


def test_fit_slew_unequal_limits_in_both_orders():
    gate = np.linspace(0, 1.8, 361)
    drive = 20e-6 * (0.74 - gate)
    sr = np.linspace(0.63, 0.73, 21)
    load = -(sr - 0.68) / 150e3
    wide = np.where(drive > 0, 3e-6 * np.tanh(drive / 3e-6), 1e-6 * np.tanh(drive / 1e-6))
    assert bench.fit_slew(gate, wide, 0.74, sr, load, 0.68)["slew_up"] == pytest.approx(4e-6, rel=0.01)
    assert bench.fit_slew(gate[::-1], wide[::-1], 0.74, sr, load, 0.68)["slew_up"] == pytest.approx(4e-6, rel=0.01)
    with pytest.raises(BenchError, match="slew stage fit"):
        bench.fit_slew(gate, -wide, 0.74, sr, load, 0.68)


def test_fit_follower_exponential():
    sr = np.linspace(0.38, 1.28, 451)
    current = 10e-9 - 10e-9 * np.exp((1.077 - sr - 0.40) / 0.05)
    fit = bench.fit_follower(sr, current)
    assert fit["follower_current"] == pytest.approx(10e-9, rel=0.01)
    assert fit["follower_gm"] == pytest.approx(200e-9, rel=0.02)
    assert fit["follower_slope"] == pytest.approx(0.05, rel=0.02)


def test_fit_shift_and_triode():
    lpf = np.linspace(1.03, 1.13, 21)
    injected = np.linspace(-1e-6, 1e-6, 21)
    fit = bench.fit_shift(lpf, 0.32 + 0.7 * (lpf - 1.08), 1.08, injected, 0.32 + 11e3 * injected)
    assert fit == pytest.approx({"shift_gain": 0.7, "r_shift": 11e3}, rel=0.01)

    gate_drain = np.linspace(0.25, 0.85, 121)
    capacitance = 14e-15 + 28e-15 / (1 + np.exp(-(gate_drain - 0.65) / 0.04))
    fit = bench.fit_triode(gate_drain, capacitance, 22e-15, 0.85)
    assert fit["triode_vgd"] == pytest.approx(0.65, abs=0.005)
    assert fit["triode_width"] == pytest.approx(0.04, rel=0.05)
    assert fit["c_triode"] == pytest.approx(42e-15 - 22e-15, rel=0.02)


# IN-PLACE FITS
FREQUENCY = np.logspace(4, 9, 201)
S = 2j * np.pi * FREQUENCY


def test_fit_output_known_rc():
    r_out, c_total = bench.fit_output(FREQUENCY, 20e3 / (1 + S * 20e3 * 220e-15))
    assert r_out == pytest.approx(20e3, rel=0.01)
    assert c_total == pytest.approx(220e-15, rel=0.01)


def test_single_pole_and_its_sign():
    assert bench.single_pole(FREQUENCY, 1 + S * 5e-9, (1e5, 3e7)) == pytest.approx(5e-9, rel=1e-6)
    with pytest.raises(BenchError, match="tau"):
        bench.single_pole(FREQUENCY, 1 - S * 5e-9, (1e5, 3e7))


def test_pulse_peak_against_direct_integration():
    shape = (2.5e-9, 290e-9)
    tau = 5e-9
    step = 1e-12
    time = np.arange(0, 100e-9, step)
    drive = np.minimum(time / shape[0], 1) * np.exp(-time / shape[1])
    lowpass = np.zeros_like(time)
    for index in range(1, len(time)):
        lowpass[index] = lowpass[index - 1] + step * (drive[index - 1] - lowpass[index - 1]) / tau
    one = bench.pulse_peak(FREQUENCY, 1 / (1 + S * tau), shape)
    assert one == pytest.approx(lowpass.max(), rel=0.005)
    assert bench.pulse_peak(FREQUENCY, 2 / (1 + S * tau), shape) == pytest.approx(2 * one, rel=1e-6)


# FORWARD PATH FITS
LEADS = [(16.6e6, 27.3e6), (13.4e6, 37.2e6)]


def stage(zero, pole, following):
    return (1 + S / (2 * np.pi * zero)) / ((1 + S / (2 * np.pi * pole)) * (1 + S / (2 * np.pi * following)))


def test_fit_lead_recovers_known_stage():
    for gain in (-3.2, 1.1e-4):
        fit = bench.fit_lead(FREQUENCY, gain * stage(16.6e6, 27.3e6, 140e6), bench.PULSE_BAND)
        assert fit == pytest.approx((16.6e6, 27.3e6, 140e6), rel=0.01)


def test_fit_lead_rejects_lag_and_inverted_zero():
    with pytest.raises(BenchError, match="no lead"):
        bench.fit_lead(FREQUENCY, stage(40e6, 20e6, 140e6), bench.PULSE_BAND)
    inverted = stage(16.6e6, 27.3e6, 140e6) * (1 - S / (2 * np.pi * 16.6e6)) / (1 + S / (2 * np.pi * 16.6e6))
    with pytest.raises(BenchError, match="zero factor"):
        bench.fit_lead(FREQUENCY, inverted, bench.PULSE_BAND)


def test_fit_lead_fails_on_garbled_input():
    transfer = stage(16.6e6, 27.3e6, 140e6)
    broken = transfer.copy()
    broken[120] = np.nan
    with pytest.raises(BenchError, match="not a number"):
        bench.fit_lead(FREQUENCY, broken, bench.PULSE_BAND)
    with pytest.raises(BenchError, match="not flat"):
        bench.fit_lead(FREQUENCY, 1j * transfer, bench.PULSE_BAND)
    with pytest.raises(BenchError, match="fewer than 4 points"):
        bench.fit_lead(FREQUENCY, transfer, (20e6, 21e6))


def test_lead_response_limits():
    response = bench.lead_response(np.array([0.0, 1e13]), LEADS)
    assert response[0] == pytest.approx(1)
    assert abs(response[1]) == pytest.approx(27.3 / 16.6 * 37.2 / 13.4, rel=1e-3)


def test_minimum_on_known_curve_and_at_an_edge():
    assert bench.minimum(lambda x: (math.log(x / 3e8)) ** 2, 3e7, 3e9) == pytest.approx(3e8, rel=1e-6)
    with pytest.raises(BenchError, match="no least value"):
        bench.minimum(lambda x: -x, 3e7, 3e9)


def test_fit_forward_recovers_gain_and_double_pole():
    forward = 8.3 * bench.lead_response(FREQUENCY, LEADS) / (1 + S / (2 * np.pi * 250e6)) ** 2
    forward /= 1 + S * 23e3 * 150e-15
    gain, pole = bench.fit_forward(FREQUENCY, forward, 23e3, 150e-15, LEADS)
    assert gain == pytest.approx(8.3, rel=1e-3)
    assert pole == pytest.approx(250e6, rel=0.01)


def test_fit_forward_fails_on_inverted_gain_or_no_pole():
    forward = 8.3 * bench.lead_response(FREQUENCY, LEADS) / (1 + S * 23e3 * 150e-15)
    with pytest.raises(BenchError, match="not positive"):
        bench.fit_forward(FREQUENCY, -forward, 23e3, 150e-15, LEADS)
    with pytest.raises(BenchError, match="no least value"):
        bench.fit_forward(FREQUENCY, forward, 23e3, 150e-15, LEADS)


def test_bisect_meets_target_or_fails():
    assert bench.bisect(lambda x: x * x, 4.0, 0.0, 10.0) == pytest.approx(2.0, rel=1e-6)
    assert bench.bisect(lambda x: x, 3e6, 1e6, 1e8, logarithmic=True) == pytest.approx(3e6, rel=1e-6)
    with pytest.raises(BenchError, match="no match"):
        bench.bisect(lambda x: x, 20.0, 0.0, 10.0)


# INPUTS
def test_garbled_records_fail():
    for name in ("text_in_number.dat", "missing_field.dat", "empty.dat"):
        with pytest.raises(BenchError):
            bench.columns(CASES / name, "time", ["out"])


def test_printed_values():
    log = "Doing analysis\nr_pz = 2.0e+06\ntriode_capacitance = 1e-14\ntriode_capacitance = 2e-14\n"
    assert bench.printed(log, ["r_pz"]) == {"r_pz": 2e6}
    assert bench.printed_lists(log)["triode_capacitance"] == [1e-14, 2e-14]
    with pytest.raises(BenchError, match="printed no r_d"):
        bench.printed(log, ["r_d"])


def test_corner_settings_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError, match="not set"):
        bench.corner_from_environment({})
    environment = {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_VDD": "1.8V",
        "SIGNOFF_VREF": "0.9",
    }
    with pytest.raises(BenchError, match="not a voltage"):
        bench.corner_from_environment(environment)
    environment["SIGNOFF_VDD"] = "1.8"
    with pytest.raises(BenchError, match="does not exist"):
        bench.corner_from_environment(environment)


def test_bench_without_signoff_fails():
    clean = {"PATH": "/usr/local/bin:/usr/bin:/bin"}
    run = subprocess.run(
        [sys.executable, str(BENCHES / "model.py")], cwd=ROOT, env=clean, capture_output=True, text=True, timeout=60
    )
    assert run.returncode != 0
    assert figures(run.stdout) == {}
    assert "not set" in run.stderr
