#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402
from model import BenchError  # noqa: E402

DECKS = model.ROOT / "benches" / "rate"

RATE = 2e6  # arrivals per second unless --rate or ISO_RATE says otherwise
ARRIVALS = 1000
SEED = 1  # unless SIGNOFF_SEED gives one
THRESHOLD_SIGMAS = 8
HYSTERESIS = 0.5  # share of the threshold the output must fall before the counter re-arms
LEAD = 2e-6  # quiet record before the first arrival
TAIL = 2e-6
SHAPING = 1e3  # resistor of the RC that gives each step its decay
EDGE = 10e-12  # edges of the current rectangles
QUIET = 200e-9  # least gap before an arrival whose baseline is read
SETTLE = 0.2  # share of the train left out of the baseline while the restorer settles


# ARRIVALS
def arrival_times(rate, count, seed, start=LEAD):
    if not rate > 0 or count < 1:
        raise BenchError(f"rate {rate:g} and count {count} must be positive")
    gaps = np.random.default_rng(seed).exponential(1 / rate, count)
    return start + np.cumsum(gaps)


def pulse_current(arrivals, height, rise, decay, resistance, edge=EDGE):
    """PWL points of the current that gives the steps across an RC of this resistance and decay.

    Each step is a rectangle as long as the rise, sized so that the RC's voltage decays from the
    fixture's value after it, and rectangles that overlap add.
    """
    amplitude = height * math.exp(-rise / decay) / (resistance * (1 - math.exp(-rise / decay)))
    arrivals = np.asarray(arrivals, dtype=float)
    events = np.concatenate([arrivals, arrivals + rise])
    steps = np.concatenate([np.full(len(arrivals), amplitude), np.full(len(arrivals), -amplitude)])
    order = np.argsort(events, kind="stable")
    events, level = events[order], np.cumsum(steps[order])
    level[np.abs(level) < 1e-6 * amplitude] = 0.0
    time = [0.0]
    current = [0.0]
    for when, after in zip(events, level):
        if when <= time[-1]:
            current[-1] = after
            continue
        time += [when, when + edge]
        current += [current[-1], after]
    return np.array(time), np.array(current)


def write_source(path, time, current):
    lines = ["iarrivals 0 csa_pulse pwl("]
    lines += [f"+ {when:.12e} {value:.9e}" for when, value in zip(time, current)]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


# COUNTER
def count_pulses(out, level, hysteresis):
    """Rising crossings of level. After each, out must fall below level less hysteresis before the next counts."""
    if not hysteresis > 0:
        raise BenchError(f"hysteresis {hysteresis:g} V must be positive")
    armed = True
    counts = 0
    rearm = level - hysteresis
    for value in np.asarray(out, dtype=float):
        if armed and value > level:
            counts += 1
            armed = False
        elif not armed and value < rearm:
            armed = True
    return counts


def rest_level(time, out, first_arrival):
    quiet = (time >= 0.5 * first_arrival) & (time < first_arrival)
    if np.count_nonzero(quiet) < 2:
        raise BenchError("the record holds no quiet stretch before the first arrival")
    return float(np.mean(out[quiet]))


def baseline_shift(time, out, arrivals, rest, quiet=QUIET, settle=SETTLE):
    """Mean of out just before arrivals that follow a quiet gap, less the rest level."""
    arrivals = np.asarray(arrivals, dtype=float)
    gaps = np.diff(arrivals, prepend=-np.inf)
    chosen = (gaps >= quiet) & (np.arange(len(arrivals)) >= settle * len(arrivals))
    if np.count_nonzero(chosen) < 10:
        raise BenchError(f"only {np.count_nonzero(chosen)} arrivals follow a gap of {quiet * 1e9:g} ns")
    before = arrivals[chosen] - 1e-9
    if before[-1] > time[-1]:
        raise BenchError("the record ends before the last arrival")
    return float(np.mean(np.interp(before, time, out)) - rest)


def train_figures(time, out, arrivals, noise):
    threshold = THRESHOLD_SIGMAS * noise
    rest = rest_level(time, out, arrivals[0])
    counts = count_pulses(out, rest + threshold, HYSTERESIS * threshold)
    return {
        "count_loss_pct": 100 * (len(arrivals) - counts) / len(arrivals),
        "threshold_mv": 1e3 * threshold,
        "noise_estimate_mv": 1e3 * noise,
        "baseline_shift_mv": 1e3 * baseline_shift(time, out, arrivals, rest),
        "arrivals": len(arrivals),
        "counts": counts,
    }


# SETTINGS
def rate_setting(argument, environment):
    text = argument if argument is not None else environment.get("ISO_RATE")
    if text is None:
        return RATE
    try:
        rate = float(text)
    except ValueError:
        raise BenchError(f"rate '{text}' is not a number") from None
    if not math.isfinite(rate) or rate <= 0:
        raise BenchError(f"rate {text} must be positive")
    return rate


def seed_setting(environment):
    text = environment.get("SIGNOFF_SEED", "").strip()
    if not text:
        return SEED
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED is '{text}', not an integer") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/rate.py")
    parser.add_argument("--rate", help="arrivals per second (default: $ISO_RATE, else 2e6)")
    arguments = parser.parse_args(argv)
    try:
        rate = rate_setting(arguments.rate, os.environ)
        seed = seed_setting(os.environ)
        corner = model.corner_from_environment()
        origin = model.netlist_origin(corner.netlist.read_text())

        # NOISE
        log = model.simulate(
            "noise.sp",
            corner.directory,
            {"header": corner.header, "netlist": corner.netlist, "root": model.ROOT, "code": model.CODE},
            templates=DECKS,
        )
        noise = 1e-3 * model.printed(log, ["noise_estimate_mv"])["noise_estimate_mv"]
        if not noise > 0:
            raise BenchError(f"output noise {noise:g} V is not positive")
        print(f"rate: {corner.name}, noise_estimate_mv is an estimate from .noise on {origin}")

        # MODEL
        parameters, _ = model.fit(corner)
        osdi = model.compile_model(corner.directory)
        fixture = model.FIXTURE.read_text()
        height, rise, decay = model.csa_step(fixture)
        resistance = model.fixture_value(fixture, "rcsa", "csa", "in")
        arrivals = arrival_times(rate, ARRIVALS, seed)
        stop = arrivals[-1] + TAIL
        write_source(corner.directory / "arrivals.inc", *pulse_current(arrivals, height, rise, decay, SHAPING))
        values = model.model_values(corner, parameters, osdi)
        values.update(
            arrivals=corner.directory / "arrivals.inc",
            stop=f"{stop:.9e}",
            shaping=f"{SHAPING:g}",
            shaping_capacitance=f"{decay / SHAPING:.6g}",
            transconductance=f"{1 / resistance:.6g}",
        )
        model.simulate("train.sp", corner.directory, values, templates=DECKS)
        print(f"rate: {ARRIVALS} arrivals at {rate:g} per second, seed {seed}, through the model")

        time, (out,) = model.columns(corner.directory / "train.dat", "time", ["out"])
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"the model's record ends at {time[-1]:g} s, before {stop:g} s")
        results = {"rate_mcps": rate / 1e6}
        results.update(train_figures(time, out, arrivals, noise))
    except BenchError as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
