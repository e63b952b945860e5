import numpy as np

from . import trace, wrdata
from .wrdata import MeasureError


def measure(time, out, band, tail):
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    stop = float(time[-1])
    if stop - time[0] < 2 * tail - trace.tolerance(time):
        raise MeasureError(f"record of {(stop - time[0]) * 1e6:g} us is shorter than twice the {tail * 1e6:g} us tail")
    final = trace.mean_between(time, out, stop - tail, stop)

    # LAST EXCURSION OUTSIDE THE BAND
    outside = np.abs(out - final) > band
    if not outside.any():
        raise MeasureError(f"out never leaves {final:.4f} V +/- {band * 1e3:g} mV, not a power-up record")
    last = int(np.nonzero(outside)[0][-1])
    if time[last] >= stop - tail:
        raise MeasureError(f"out is outside the band at {time[last] * 1e6:g} us, inside the tail window; not settled")
    edge = final + band if out[last] > final else final - band
    settled = time[last] + (edge - out[last]) * (time[last + 1] - time[last]) / (out[last + 1] - out[last])
    return {"settle_us": 1e6 * settled}


def measure_step(time, out, band, tail, step):
    """Settling after the power-up ramp, up to step, and again after a code step at step, from step."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if not time[0] + 2 * tail <= step <= time[-1] - 2 * tail:
        raise MeasureError(f"code step at {step * 1e6:g} us leaves less than twice the tail on either side")
    before, after = time <= step, time >= step
    ramp = measure(time[before], out[before], band, tail)["settle_us"]
    code = measure(time[after] - step, out[after], band, tail)["settle_us"]
    return {"settle_us": max(ramp, code), "ramp_settle_us": ramp, "code_settle_us": code}


def from_file(name, band, tail, step=None):
    record = wrdata.read(name, "time")
    if step is None:
        return measure(record.scale, record.column("out"), band, tail)
    return measure_step(record.scale, record.column("out"), band, tail, step)
