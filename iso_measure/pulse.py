import numpy as np

from . import trace, wrdata
from .wrdata import MeasureError

# PASS LIMITS
PEAK_MIN = 30e-3
FWHM_MAX = 25e-9
BASELINE_TOLERANCE = 15e-3
RETURN_DELAY = 300e-9
RETURN_SHARE = 0.02

BASELINE_WINDOW = 50e-9


def measure(time, out, step, vref):
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    trace.covers(time, step - BASELINE_WINDOW, step, "baseline window")
    if time[-1] <= step:
        raise MeasureError(f"record ends at {time[-1] * 1e9:g} ns, before the step at {step * 1e9:g} ns")
    baseline = trace.mean_between(time, out, step - BASELINE_WINDOW, step)

    # PEAK AFTER THE STEP
    points, levels = trace.segment(time, out, step)
    top = int(np.argmax(levels))
    peak = float(levels[top]) - baseline
    peak_time = float(points[top])
    if peak <= 0:
        raise MeasureError(f"no pulse found: out never rises above the baseline of {baseline:.4f} V after the step")

    # HALF-LEVEL CROSSINGS
    half = baseline + peak / 2
    found = trace.crossings(points, levels, half)
    rising = [when for when, sense in found if sense > 0]
    falling = [when for when, sense in found if sense < 0]
    leading = [when for when in rising if when <= peak_time]
    trailing = [when for when in falling if when >= peak_time]
    if not leading or not trailing:
        raise MeasureError(
            f"no pulse found: the half level {half:.4f} V is not crossed on both sides of the peak at {peak_time * 1e9:g} ns"
        )
    fwhm = trailing[0] - leading[-1]

    # RETURN TO BASELINE
    check_time = peak_time + RETURN_DELAY
    trace.covers(time, step, check_time, "return check")
    returned = abs(trace.value_at(time, out, check_time) - baseline) <= RETURN_SHARE * peak

    single = len(rising) == 1 and len(falling) == 1
    ok = (
        single
        and peak >= PEAK_MIN
        and fwhm <= FWHM_MAX
        and abs(baseline - vref) <= BASELINE_TOLERANCE
        and returned
    )
    return {
        "peak_mv": 1e3 * peak,
        "fwhm_ns": 1e9 * fwhm,
        "baseline_mv": 1e3 * (baseline - vref),
        "pulse_ok": int(ok),
    }


def from_file(name, step, vref):
    record = wrdata.read(name, "time")
    return measure(record.scale, record.column("out"), step, vref)
