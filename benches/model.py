#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from iso_measure import pulse, wrdata  # noqa: E402
from iso_measure.wrdata import MeasureError  # noqa: E402

DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "iso_baseline.va"
FIXTURE = ROOT / "benches" / "fixture.inc"

CODE = 4  # mid code of the MIM bank
STEP = 200e-9  # first CSA step of the circuit and model decks
PULSE_LEVEL = 0.1  # out above its level while the OTA is driven into triode
INNER_NETS = ("dif", "ref", "vcm", "ota", "sr", "lpf")
BLOCK_CELLS = (
    "iso_supply",
    "iso_bias",
    "iso_differentiator",
    "iso_blr_ota",
    "iso_slew_stage",
    "iso_lowpass",
    "iso_level_shift",
    "iso_mim_array",
)
LEVELS = (
    "out_level",
    "ota_level",
    "in_level",
    "dif_level",
    "ref_level",
    "vcm_level",
    "sr_level",
    "lpf_level",
    "supply_current",
)

# FIT BANDS
# The bypass zeros of both stages sit near 15 MHz and their poles near 30 to
# 40 MHz, and each stage has a further pole from 100 MHz up.
GAIN_BAND = (1e4, 1e5)  # two decades below the zeros, ota held
PULSE_BAND = (1e6, 200e6)  # a decade below the zeros up to where the pulse has little left
LEAD_ITERATIONS = 20
POLE_RANGE = (30e6, 3e9)
POLE_GRID = 121
GOLDEN_STEPS = 40
HOLD_LIMIT = 0.1  # V that the forward block's out hold may pull out from the stage's own level
OUTPUT_BAND = (1e6, 30e6)
INPUT_BAND = (5e6, 60e6)
MILLER_BAND = (3e6, 30e6)
POLE_BAND = (1e5, 30e6)
SHIFT_BAND = (1e5, 10e6)
BISECTIONS = 40


class BenchError(Exception):
    pass


# CORNER
@dataclass
class Corner:
    name: str
    directory: Path
    header: Path
    netlist: Path
    vdd: float
    vref: float


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    values = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF"):
        try:
            values[name] = float(environment[name])
        except ValueError:
            raise BenchError(f"{name} is '{environment[name]}', not a voltage") from None
    corner = Corner(
        name=environment["SIGNOFF_CORNER"],
        directory=Path(environment["SIGNOFF_DIR"]),
        header=Path(environment["SIGNOFF_HEADER"]),
        netlist=Path(environment["SIGNOFF_NETLIST"]),
        vdd=values["SIGNOFF_VDD"],
        vref=values["SIGNOFF_VREF"],
    )
    for path in (corner.directory, corner.header, corner.netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return corner


# NETLIST
def subcircuits(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            found[fields[1].lower()] = [field.lower() for field in fields[2:]]
    return found


def netlist_origin(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "iso_baseline":
            for previous in reversed(lines[:index]):
                if previous.startswith("*") and "iso_baseline" in previous:
                    return previous.lstrip("* ").strip()
            return "iso_baseline"
    raise BenchError("the netlist holds no iso_baseline")


def check_cells(text):
    if "iso_baseline" not in subcircuits(text):
        raise BenchError("the netlist lacks iso_baseline; the bench's cell must name it")
    missing = [name for name in BLOCK_CELLS if not (ROOT / "cells" / f"{name}.spice").is_file()]
    if missing:
        raise BenchError(f"no schematic for {', '.join(missing)} under cells/")


def expose(text, nets):
    """iso_baseline with inner nets added to its ports, so the in-place decks can probe and drive them."""
    lines = text.splitlines()
    body = set()
    inside = False
    found = False
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2 and fields[1].lower() == "iso_baseline":
            clash = [net for net in nets if net in (field.lower() for field in fields[2:])]
            if clash:
                raise BenchError(f"iso_baseline already has ports {', '.join(clash)}")
            lines[index] = line.rstrip() + " " + " ".join(nets)
            inside = found = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("*"):
            body.update(field.lower() for field in fields[1:])
    if not found:
        raise BenchError("the netlist holds no iso_baseline")
    missing = [net for net in nets if net not in body]
    if missing:
        raise BenchError(f"iso_baseline has no net {', '.join(missing)}")
    return "\n".join(lines) + "\n"


_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


_CSA_STEP = re.compile(
    r"\(\{nsteps\}>0\)\*(?P<height>[^*]+)\*min\(max\(\(time-\{tstep\}\)/(?P<rise>[^,]+),0\),1\)"
    r"\*exp\(-max\(time-\{tstep\},0\)/(?P<decay>[^)]+)\)"
)


def csa_step(text):
    """Height, rise and decay of the fixture's first CSA step."""
    match = _CSA_STEP.search(text.replace(" ", ""))
    if not match:
        raise BenchError("the fixture's CSA step is not in the expected form")
    return tuple(spice_number(match.group(name)) for name in ("height", "rise", "decay"))


def fixture_value(text, element, first, second):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and [field.lower() for field in fields[:3]] == [element, first, second]:
            return spice_number(fields[3])
    raise BenchError(f"the fixture has no {element} from {first} to {second}")


# NGSPICE
_FAILURES = re.compile(
    r"^\s*(error\b|fatal\b|.*timestep too small|.*no convergence|.*aborted|.*out of bounds)", re.IGNORECASE
)


def fill(template, values):
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise BenchError(f"no value for @{name}@")
        return str(values[name])

    return re.sub(r"@([a-z_]+)@", replace, template)


def simulate(deck, directory, values, templates=DECKS):
    text = fill((Path(templates) / deck).read_text(), values)
    path = Path(directory) / deck
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    log = run.stdout + run.stderr
    log_path = path.with_suffix(".log")
    log_path.write_text(log)
    failures = [line.strip() for line in log.splitlines() if _FAILURES.match(line)]
    if run.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {run.returncode}"
        raise BenchError(f"{path.name}: {reason} (log in {log_path})")
    return log


def printed_lists(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            try:
                number = float(match.group(2))
            except ValueError:
                continue
            values.setdefault(match.group(1).lower(), []).append(number)
    return values


def printed(log, names):
    values = printed_lists(log)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the simulation printed no {', '.join(missing)}")
    return {name: values[name][-1] for name in names}


def columns(path, scale, names):
    try:
        record = wrdata.read(path, scale)
        if scale == "frequency":
            return record.scale, [record.complex_column(name) for name in names]
        return record.scale, [record.column(name) for name in names]
    except MeasureError as error:
        raise BenchError(str(error)) from None


# FITS, BLOCKS
def slope_at(x, y, point):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not x[0] < point < x[-1]:
        raise BenchError(f"the sweep from {x[0]:g} to {x[-1]:g} does not hold {point:g}")
    return float(np.interp(point, x, np.gradient(y, x)))


def crossing(x, y, level=0.0):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    changes = np.nonzero(np.sign(y[1:]) != np.sign(y[:-1]))[0]
    if len(changes) != 1:
        raise BenchError(f"expected one crossing of {level:g}, found {len(changes)}")
    index = changes[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def fit_ota(drive, held_current, open_level, load_level, load_current):
    """held_current leaves the ota pin, and drive is out above its operating level."""
    gm = -slope_at(drive, held_current, 0.0)
    limit = 0.5 * (np.max(held_current) - np.min(held_current))
    resistance = -1.0 / slope_at(load_level, load_current, float(np.mean(load_level)))
    low, high = float(np.min(open_level)), float(np.max(open_level))
    if gm <= 0 or limit <= 0 or resistance <= 0 or not low < high:
        raise BenchError(
            f"OTA fit out of range: gm {gm:g}, limit {limit:g}, r {resistance:g}, swing {low:g} to {high:g}"
        )

    # The knee is read where the pair carries half its limit on the low side.
    rising = drive > 0
    half = crossing(drive[rising], held_current[rising], -0.5 * limit)
    knee = (float(np.interp(half, drive, open_level)) - low) / math.log(2)
    if knee <= 0:
        raise BenchError(f"OTA output knee {knee:g} V is not positive")
    return {"ota_gm": gm, "ota_current": limit, "r_ota": resistance, "ota_low": low, "ota_high": high, "ota_knee": knee}


def fit_triode(gate_drain, capacitance, rest, low_gate_drain):
    """Added out-to-ota capacitance from the out-side device's gate-drain capacitance against its gate-drain
    voltage."""
    order = np.argsort(gate_drain)
    gate_drain, capacitance = np.asarray(gate_drain)[order], np.asarray(capacitance)[order]
    if not gate_drain[0] < low_gate_drain <= gate_drain[-1]:
        raise BenchError(f"the triode sweep does not reach {low_gate_drain:g} V from out to ota")
    top = float(np.interp(low_gate_drain, gate_drain, capacitance))
    bottom = float(capacitance[0])
    added = top - rest
    if added <= 0 or top <= bottom:
        raise BenchError(f"no triode capacitance: {top * 1e15:.1f} fF at the low limit, {rest * 1e15:.1f} fF at rest")
    middle = crossing(gate_drain, capacitance, 0.5 * (top + bottom))
    width = (top - bottom) / (4 * slope_at(gate_drain, capacitance, middle))
    if width <= 0:
        raise BenchError(f"triode width {width:g} V is not positive")
    return {"c_triode": added, "triode_vgd": middle, "triode_width": width}


def fit_slew(gate, net_current, ota_level, sr_level, sr_current, sr_operating):
    """net_current is what the stage pushes into sr held at its operating level."""
    order = np.argsort(gate)
    gate, net_current = np.asarray(gate)[order], np.asarray(net_current)[order]
    quiescent = -float(net_current[-1])
    limit = float(net_current[0]) + quiescent
    gm = -slope_at(gate, net_current, ota_level)
    resistance = -1.0 / slope_at(sr_level, sr_current, sr_operating)
    if quiescent <= 0 or limit <= quiescent or gm <= 0 or resistance <= 0:
        raise BenchError(
            f"slew stage fit out of range: quiescent {quiescent:g}, limit {limit:g}, gm {gm:g}, r {resistance:g}"
        )
    return {"slew_up": limit, "slew_down": quiescent, "slew_gm": gm, "r_sr": resistance}


def fit_follower(sr, current):
    """current flows from the held lpf into its source, and is the 10 nA source less the follower."""
    order = np.argsort(sr)
    sr, current = np.asarray(sr)[order], np.asarray(current)[order]
    source = float(current[-1])
    balance = crossing(sr, current)
    gm = slope_at(sr, current, balance)
    if source <= 0 or gm <= 0:
        raise BenchError(f"follower fit out of range: source {source:g} A, gm {gm:g} S")
    return {"follower_current": source, "follower_slope": source / gm, "follower_gm": gm}


def fit_shift(lpf, ref, lpf_operating, injected, ref_loaded):
    gain = slope_at(lpf, ref, lpf_operating)
    resistance = slope_at(injected, ref_loaded, 0.0)
    if gain <= 0 or resistance <= 0:
        raise BenchError(f"level shift fit out of range: gain {gain:g}, r {resistance:g}")
    return {"shift_gain": gain, "r_shift": resistance}


# FITS, IN PLACE
def band(frequency, limits):
    inside = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(inside) < 4:
        raise BenchError(f"fewer than 4 points from {limits[0]:g} to {limits[1]:g} Hz")
    return inside


def fit_output(frequency, impedance):
    inside = band(frequency, OUTPUT_BAND)
    admittance = 1.0 / impedance[inside]
    omega = 2 * np.pi * frequency[inside]
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega**2))
    if conductance <= 0 or capacitance <= 0:
        raise BenchError(f"output fit out of range: G {conductance:g} S, C {capacitance:g} F")
    return 1.0 / conductance, capacitance


def single_pole(frequency, ratio, limits):
    """Time constant tau of ratio = 1 + j w tau, by least squares on its imaginary part."""
    inside = band(frequency, limits)
    omega = 2 * np.pi * frequency[inside]
    tau = float(np.sum(omega * ratio[inside].imag) / np.sum(omega**2))
    if not tau > 0:
        raise BenchError(f"pole fit from {limits[0]:g} to {limits[1]:g} Hz gave tau {tau:g} s")
    return tau


def least_squares_capacitance(frequency, residual, voltage, limits):
    inside = band(frequency, limits)
    basis = 2j * np.pi * frequency[inside] * voltage[inside]
    return float(np.real(np.sum(np.conj(basis) * residual[inside])) / np.sum(np.abs(basis) ** 2))


def interpolate(frequency, transfer, grid):
    """transfer on grid by log magnitude and unwrapped phase against log frequency, and zero above the data."""
    log_frequency = np.log(frequency)
    points = np.log(np.clip(grid, frequency[0], frequency[-1]))
    magnitude = np.interp(points, log_frequency, np.log(np.abs(transfer)))
    phase = np.interp(points, log_frequency, np.unwrap(np.angle(transfer)))
    result = np.exp(magnitude + 1j * phase)
    result[grid < frequency[0]] = transfer[0].real
    result[grid > frequency[-1]] = 0
    return result


def pulse_peak(frequency, transfer, shape, step=0.1e-9, length=8e-6):
    """Peak response of a measured transfer function to a unit step of the given rise and decay."""
    rise, decay = shape
    count = int(round(length / step))
    time = np.arange(count) * step
    start = 1e-6
    signal = np.clip((time - start) / rise, 0, 1) * np.exp(-np.maximum(time - start, 0) / decay)
    response = np.fft.irfft(np.fft.rfft(signal) * interpolate(frequency, transfer, np.fft.rfftfreq(count, step)), count)
    return float(np.max(response) - response[int(round(0.9 * start / step))])


def bisect(function, target, low, high, logarithmic=False):
    """The argument where a monotonic function meets target, by a fixed count of halvings."""
    below = function(low) - target
    above = function(high) - target
    if below * above > 0:
        raise BenchError(f"no match for {target:g} between {low:g} and {high:g}")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high) if logarithmic else 0.5 * (low + high)
        value = function(middle) - target
        if value * below > 0:
            low, below = middle, value
        else:
            high = middle
    return math.sqrt(low * high) if logarithmic else 0.5 * (low + high)


def differentiator_response(frequency, r_source, c_in, r_pz, c_d, r_d, c_dif):
    """dif for 1 V at the CSA source, with vcm held."""
    s = 2j * np.pi * frequency
    series = 1 / r_pz + s * c_d
    shunt = 1 / r_d + s * c_dif
    into_dif = series / (series + shunt)
    return into_dif / (1 + r_source * (s * c_in + series * shunt / (series + shunt)))


def fit_differentiator(frequency, v_in, v_dif, i_in, forward, shape, r_source, r_pz, c_d, r_d):
    """c_in by least squares at in, then c_dif so that the forward path peaks as on the measured dif."""
    s = 2j * np.pi * frequency
    series = (v_in - v_dif) * (1 / r_pz + s * c_d)
    c_in = least_squares_capacitance(frequency, i_in - series, v_in, INPUT_BAND)
    if c_in < 0:
        raise BenchError(f"in holds {c_in * 1e15:.1f} fF")
    target = pulse_peak(frequency, forward * v_dif, shape)

    def peak(c_dif):
        response = differentiator_response(frequency, r_source, c_in, r_pz, c_d, r_d, c_dif)
        return pulse_peak(frequency, forward * response, shape)

    return bisect(peak, target, 0.0, 1e-12), c_in


def fit_lead(frequency, transfer, limits, iterations=LEAD_ITERATIONS):
    """Zero, pole and next pole (Hz) of transfer = gain (1 + s/wz) / ((1 + s/wp) (1 + s/wn)).

    The gain is the transfer at its lowest frequency. The fit is linear least squares on
    transfer times the denominator, reweighted by the last denominator and the transfer's
    magnitude (Sanathanan and Koerner), so that every point counts by its relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if not np.all(np.isfinite(transfer)) or not np.all(np.isfinite(frequency)):
        raise BenchError("the stage's transfer holds a value that is not a number")
    gain = transfer[0]
    if not abs(gain.imag) < 0.05 * abs(gain.real):
        raise BenchError(f"the stage's transfer at {frequency[0]:g} Hz is {gain:.3g}, not flat")
    inside = band(frequency, limits)
    scale = 2 * np.pi * math.sqrt(limits[0] * limits[1])
    x = 2j * np.pi * frequency[inside] / scale
    ratio = transfer[inside] / gain.real
    weight = np.abs(ratio)
    for _ in range(iterations):
        basis = np.array([-x, ratio * x, ratio * x**2]).T / weight[:, None]
        residual = (1 - ratio) / weight
        solution = np.linalg.lstsq(
            np.vstack([basis.real, basis.imag]), np.concatenate([residual.real, residual.imag]), rcond=None
        )[0]
        weight = np.abs(ratio) * np.abs(1 + solution[1] * x + solution[2] * x**2)
    numerator, linear, square = solution
    poles = np.roots([square, linear, 1])
    if numerator <= 0 or len(poles) != 2 or np.any(np.abs(poles.imag) > 1e-6 * np.abs(poles)):
        raise BenchError(f"the stage's fit gave zero factor {numerator:g} and poles {poles} at {scale:g} rad/s")
    zero = scale / numerator / (2 * np.pi)
    pole, following = sorted(-poles.real * scale / (2 * np.pi))
    if not 0 < zero < pole < following:
        raise BenchError(f"the stage's fit is no lead: zero {zero:g} Hz, poles {pole:g} and {following:g} Hz")
    return zero, pole, following


def lead_response(frequency, leads):
    """Product of (1 + s/wz) / (1 + s/wp) over the (zero, pole) pairs in Hz."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    response = np.ones_like(s)
    for zero, pole in leads:
        response *= (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))
    return response


def minimum(function, low, high, points=POLE_GRID, steps=GOLDEN_STEPS):
    """The argument of a function's least value, from a logarithmic grid refined by golden sections."""
    grid = np.geomspace(low, high, points)
    values = [function(value) for value in grid]
    index = int(np.argmin(values))
    if index in (0, points - 1) or not np.isfinite(values[index]):
        raise BenchError(f"no least value between {low:g} and {high:g}")
    low, high = math.log(grid[index - 1]), math.log(grid[index + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if function(math.exp(left)) < function(math.exp(right)):
            high = right
        else:
            low = left
    return math.exp(0.5 * (low + high))


def fit_forward(frequency, forward, r_out, c_total, leads):
    """DC gain from the low band, then the double pole above the leads that fits the rest of the forward
    path in the pulse band, by least squares on its log."""
    gain = float(np.mean(forward[band(frequency, GAIN_BAND)].real))
    if not gain > 0:
        raise BenchError(f"forward gain {gain:g} is not positive")
    inside = band(frequency, PULSE_BAND)
    s = 2j * np.pi * frequency[inside]
    rest = forward[inside] * (1 + s * r_out * c_total) / (gain * lead_response(frequency[inside], leads))
    if not np.all(np.isfinite(rest)) or np.any(rest == 0):
        raise BenchError("the forward path holds a value that is not a number")

    def misfit(pole):
        return float(np.sum(np.abs(np.log(rest * (1 + s / (2 * np.pi * pole)) ** 2)) ** 2))

    return gain, minimum(misfit, *POLE_RANGE)


def fit_miller(frequency, v_ota, v_out, v_dif, v_ref, forward, impedance):
    inside = band(frequency, MILLER_BAND)
    omega = 2 * np.pi * frequency[inside]
    injected = v_out[inside] - forward[inside] * (v_dif[inside] - v_ref[inside])
    value = float(np.mean((injected / (impedance[inside] * 1j * omega * v_ota[inside])).real))
    if value < 0:
        raise BenchError(f"Miller capacitance {value:g} F is negative")
    return value


# FIT
# The forward path, the differentiator's loading and the restorer's nodes are fitted on the
# extracted shaper in place, with inner nets brought out as ports, because the drawn shaper
# peaks a quarter lower than its blocks do on the schematic (118 against 154 mV at tt).
def in_place(corner, common):
    exposed = corner.directory / "iso_baseline_ports.spice"
    exposed.write_text(expose(corner.netlist.read_text(), INNER_NETS))
    log = simulate("insitu.sp", corner.directory, dict(common, netlist=exposed, ports=" ".join(INNER_NETS)))
    data = {"level": printed(log, LEVELS)}
    data["frequency"], (data["in"], data["dif"], data["ref"], data["out"], data["source"]) = columns(
        corner.directory / "forward.dat", "frequency", ["in", "dif", "ref", "out", "i(vcsa)"]
    )
    _, (data["impedance"],) = columns(corner.directory / "output.dat", "frequency", ["out"])
    _, driven = columns(corner.directory / "restorer.dat", "frequency", ["ota", "out", "dif", "ref", "sr", "lpf"])
    data["driven"] = dict(zip(["ota", "out", "dif", "ref", "sr", "lpf"], driven))
    _, (data["free_out"], data["free_ota"]) = columns(corner.directory / "ota.dat", "frequency", ["out", "ota"])
    return data


def block_runs(corner, common, level):
    out, ota, sr, lpf = (level[name] for name in ("out_level", "ota_level", "sr_level", "lpf_level"))
    if not level["supply_current"] > 0:
        raise BenchError(f"the shaper draws {level['supply_current']:g} A from vdd")
    triode_levels = np.linspace(0.15, ota, 25)
    values = dict(
        common,
        netlist=corner.netlist,
        out_level=f"{out:.6g}",
        ota_level=f"{ota:.6g}",
        sr_level=f"{sr:.6g}",
        lpf_level=f"{lpf:.6g}",
        out_low=f"{out - 0.3:.6g}",
        out_high=f"{out + 0.3:.6g}",
        out_pulse=f"{out + PULSE_LEVEL:.6g}",
        triode_levels=" ".join(f"{value:.4f}" for value in triode_levels),
        ota_low=f"{ota - 0.05:.6g}",
        ota_high=f"{ota + 0.05:.6g}",
        sr_low=f"{sr - 0.05:.6g}",
        sr_high=f"{sr + 0.05:.6g}",
        follower_low=f"{sr - 0.3:.6g}",
        follower_high=f"{min(sr + 0.6, corner.vdd):.6g}",
        lpf_low=f"{lpf - 0.05:.6g}",
        lpf_high=f"{lpf + 0.05:.6g}",
        supply_current=f"{level['supply_current']:.6g}",
    )
    log = simulate("blocks.sp", corner.directory, values)
    data = printed(log, ["r_pz", "r_d", "c_lpf_code", "c_lpf_zero", "c_d", "rest_capacitance"])
    triode = printed_lists(log).get("triode_capacitance", [])
    if len(triode) != len(triode_levels):
        raise BenchError(f"the triode sweep printed {len(triode)} of {len(triode_levels)} points")
    data["triode"] = (out + PULSE_LEVEL - triode_levels, np.array(triode))

    directory = corner.directory
    data["ota_sweep"] = columns(directory / "ota_sweep.dat", "v-sweep", ["i(vota_held)", "ota_open"])
    data["ota_load"] = columns(directory / "ota_load.dat", "v-sweep", ["i(vota_held)"])
    data["slew_sweep"] = columns(directory / "slew_sweep.dat", "v-sweep", ["i(vsr_slew)"])
    data["slew_load"] = columns(directory / "slew_load.dat", "v-sweep", ["i(vsr_slew)"])
    data["follower"] = columns(directory / "follower_sweep.dat", "v-sweep", ["i(vlpf_lowpass)"])
    data["shift"] = columns(directory / "shift_sweep.dat", "v-sweep", ["ref_shift"])
    data["shift_load"] = columns(directory / "shift_load.dat", "i-sweep", ["ref_shift"])
    return data


def forward_block(corner, common, level, c_load):
    """The first pair's (pdif - pref) / dif with out free, and the output stage's current into out held over
    (pdif - pref), from iso_forward at the levels in place."""
    values = dict(
        common,
        dif_level=f"{level['dif_level']:.6g}",
        ref_level=f"{level['ref_level']:.6g}",
        out_level=f"{level['out_level']:.6g}",
        supply_current=f"{level['supply_current']:.6g}",
        c_load=f"{c_load:.6g}",
    )
    log = simulate("forward.sp", corner.directory, values)
    out_current = printed(log, ["out_current"])["out_current"]
    directory = corner.directory
    frequency, (pdif, pref, held) = columns(directory / "output_stage.dat", "frequency", ["pdif", "pref", "i(vheld)"])
    free_frequency, (free_pdif, free_pref) = columns(directory / "input_pair.dat", "frequency", ["pdif", "pref"])
    if len(free_frequency) != len(frequency) or not np.allclose(free_frequency, frequency):
        raise BenchError("the forward block's two sweeps have different frequencies")
    return {
        "frequency": frequency,
        "pair": free_pdif - free_pref,
        "stage": held / (pdif - pref),
        "out_current": out_current,
    }


def fit(corner):
    check_cells(corner.netlist.read_text())
    common = {"header": corner.header, "root": ROOT, "code": CODE, "vdd": corner.vdd}
    place = in_place(corner, common)
    level = place["level"]
    blocks = block_runs(corner, common, level)
    fixture = FIXTURE.read_text()
    shape = csa_step(fixture)[1:]
    parameters = {}

    # RESTORER BLOCKS
    drive, (held, open_level) = blocks["ota_sweep"]
    load_level, (load_current,) = blocks["ota_load"]
    parameters.update(fit_ota(drive - level["out_level"], held, open_level, load_level, load_current))
    gate_drain, capacitance = blocks["triode"]
    low_gate_drain = level["out_level"] + PULSE_LEVEL - parameters["ota_low"]
    parameters.update(fit_triode(gate_drain, capacitance, blocks["rest_capacitance"], low_gate_drain))
    gate, (net_current,) = blocks["slew_sweep"]
    sr_sweep, (sr_current,) = blocks["slew_load"]
    parameters.update(fit_slew(gate, net_current, level["ota_level"], sr_sweep, sr_current, level["sr_level"]))
    parameters.update(fit_follower(blocks["follower"][0], blocks["follower"][1][0]))
    injected, (ref_loaded,) = blocks["shift_load"]
    parameters.update(fit_shift(blocks["shift"][0], blocks["shift"][1][0], level["lpf_level"], injected, ref_loaded))
    c_lpf_fixed = blocks["c_lpf_zero"]
    parameters.update(c_lpf_fixed=c_lpf_fixed, c_lpf_step=(blocks["c_lpf_code"] - c_lpf_fixed) / CODE)

    # FORWARD PATH AND OUT
    frequency = place["frequency"]
    forward = place["out"] / (place["dif"] - place["ref"])
    r_out, c_total = fit_output(frequency, place["impedance"])
    c_load = fixture_value(fixture, "cload", "out", "0")
    stages = forward_block(corner, common, level, c_load)
    if abs(stages["out_current"]) * r_out > HOLD_LIMIT:
        raise BenchError(f"the forward block's out hold carries {stages['out_current']:g} A, too far from its level")
    pair_zero, pair_pole, pair_next = fit_lead(stages["frequency"], stages["pair"], PULSE_BAND)
    stage_zero, stage_pole, stage_next = fit_lead(stages["frequency"], stages["stage"], PULSE_BAND)
    leads = [(pair_zero, pair_pole), (stage_zero, stage_pole)]
    fwd_gain, fwd_pole = fit_forward(frequency, forward, r_out, c_total, leads)
    driven = place["driven"]
    c_miller = fit_miller(
        frequency, driven["ota"], driven["out"], driven["dif"], driven["ref"], forward, place["impedance"]
    )
    c_out = c_total - c_load - c_miller
    if c_out < 0:
        raise BenchError(f"out holds {c_total * 1e15:.1f} fF, less than the load and the Miller capacitance")
    parameters.update(
        fwd_gain=fwd_gain,
        pair_zero=pair_zero,
        pair_pole=pair_pole,
        stage_zero=stage_zero,
        stage_pole=stage_pole,
        fwd_pole=fwd_pole,
        r_out=r_out,
        c_out=c_out,
        c_miller=c_miller,
    )

    # DIFFERENTIATOR
    r_pz, c_d, r_d = blocks["r_pz"], blocks["c_d"], blocks["r_d"]
    r_source = fixture_value(fixture, "rcsa", "csa", "in")
    c_dif, c_in = fit_differentiator(
        frequency, place["in"], place["dif"], -place["source"], forward, shape, r_source, r_pz, c_d, r_d
    )
    parameters.update(r_pz=r_pz, c_d=c_d, r_d=r_d, c_dif=c_dif, c_in=c_in)

    # RESTORER NODES
    free = (place["free_ota"][0] / place["free_ota"]) * (place["free_out"] / place["free_out"][0])
    parameters["c_ota"] = max(single_pole(frequency, free, POLE_BAND) / parameters["r_ota"] - c_miller, 0.0)
    slew = driven["sr"] / driven["ota"]
    parameters["c_sr"] = single_pole(frequency, slew[0] / slew, POLE_BAND) / parameters["r_sr"]
    shift = driven["ref"] / driven["lpf"]
    parameters["c_ref"] = single_pole(frequency, shift[0] / shift, SHIFT_BAND) / parameters["r_shift"]

    # LEVELS
    parameters.update(
        vcm_level=level["vcm_level"],
        out_level=level["out_level"],
        fwd_offset=level["dif_level"] - level["ref_level"],
        ota_level=level["ota_level"],
        ota_offset=level["out_level"] - corner.vref,
        sr_level=level["sr_level"],
        follower_vsg=level["lpf_level"] - level["sr_level"],
        ref_level=level["ref_level"],
        lpf_level=level["lpf_level"],
    )
    extra = {
        "c_total": c_total,
        "c_lpf": blocks["c_lpf_code"],
        "fwd_pole2": 1 / (2 * np.pi * r_out * c_total),
        "pair_next": pair_next,
        "stage_next": stage_next,
    }
    return parameters, extra


def instance_parameters(parameters):
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} came out as {value}")
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items() if name != "follower_gm")


def compile_model(directory):
    target = Path(directory) / "iso_baseline.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    Path(directory, "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {SOURCE} (log in {directory}/openvaf.log)")
    return target


def figures(parameters, extra):
    return {
        "fwd_gain": parameters["fwd_gain"],
        "pair_zero_mhz": parameters["pair_zero"] / 1e6,
        "pair_pole_mhz": parameters["pair_pole"] / 1e6,
        "pair_next_pole_mhz": extra["pair_next"] / 1e6,
        "stage_zero_mhz": parameters["stage_zero"] / 1e6,
        "stage_pole_mhz": parameters["stage_pole"] / 1e6,
        "stage_next_pole_mhz": extra["stage_next"] / 1e6,
        "fwd_pole1_mhz": parameters["fwd_pole"] / 1e6,
        "fwd_pole2_mhz": extra["fwd_pole2"] / 1e6,
        "r_out_kohm": parameters["r_out"] / 1e3,
        "c_miller_ff": parameters["c_miller"] * 1e15,
        "c_triode_ff": parameters["c_triode"] * 1e15,
        "r_pz_mohm": parameters["r_pz"] / 1e6,
        "r_d_kohm": parameters["r_d"] / 1e3,
        "c_d_pf": parameters["c_d"] * 1e12,
        "c_dif_ff": parameters["c_dif"] * 1e15,
        "ota_gm_us": parameters["ota_gm"] * 1e6,
        "ota_limit_ua": parameters["ota_current"] * 1e6,
        "r_ota_kohm": parameters["r_ota"] / 1e3,
        "ota_low_v": parameters["ota_low"],
        "slew_gm_us": parameters["slew_gm"] * 1e6,
        "slew_limit_up_ua": parameters["slew_up"] * 1e6,
        "slew_limit_down_ua": parameters["slew_down"] * 1e6,
        "follower_gm_ns": parameters["follower_gm"] * 1e9,
        "follower_current_na": parameters["follower_current"] * 1e9,
        "c_lpf_pf": extra["c_lpf"] * 1e12,
        "c_lpf_units": extra["c_lpf"] / parameters["c_d"],
        "lowpass_pole_khz": parameters["follower_gm"] / (2 * np.pi * extra["c_lpf"]) / 1e3,
        "shift_gain": parameters["shift_gain"],
    }


def peak(path, vref):
    try:
        time, (out,) = columns(path, "time", ["out"])
        return pulse.measure(time, out, STEP, vref)["peak_mv"]
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None


def model_values(corner, parameters, osdi):
    return {
        "root": ROOT,
        "code": CODE,
        "vdd": corner.vdd,
        "vref": corner.vref,
        "osdi": osdi,
        "parameters": instance_parameters(parameters),
    }


def main():
    try:
        corner = corner_from_environment()
        origin = netlist_origin(corner.netlist.read_text())
        print(f"model: {corner.name}, transistor reference is {origin}")

        parameters, extra = fit(corner)
        osdi = compile_model(corner.directory)
        circuit = {"root": ROOT, "code": CODE, "header": corner.header, "netlist": corner.netlist}
        simulate("circuit.sp", corner.directory, circuit)
        simulate("model.sp", corner.directory, model_values(corner, parameters, osdi))
        circuit_peak = peak(corner.directory / "circuit.dat", corner.vref)
        model_peak = peak(corner.directory / "model.dat", corner.vref)
        results = figures(parameters, extra)
        results.update(
            model_peak_mv=model_peak,
            circuit_peak_mv=circuit_peak,
            peak_error_pct=100 * abs(model_peak - circuit_peak) / circuit_peak,
        )
        for name, value in results.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} came out as {value}")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
