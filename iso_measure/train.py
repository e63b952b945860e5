import numpy as np

from . import trace, wrdata
from .wrdata import MeasureError

BASELINE_WINDOW = 50e-9
DELAY = 40e-9  # residual is read this long after each peak, and bounds the last peak's window


def measure(records, step, spacing):
    if not records:
        raise MeasureError("no train records")
    residuals = []
    for count, (time, out) in enumerate(records, start=1):
        time = np.asarray(time, dtype=float)
        out = np.asarray(out, dtype=float)
        trace.covers(time, step - BASELINE_WINDOW, step, f"baseline window of train {count}")
        baseline = trace.mean_between(time, out, step - BASELINE_WINDOW, step)

        # LAST PULSE OF THIS RUN
        start = step + (count - 1) * spacing
        stop = start + (DELAY if count == len(records) else spacing)
        trace.covers(time, start, stop, f"peak window of pulse {count}")
        points, levels = trace.segment(time, out, start, stop)
        top = int(np.argmax(levels))
        peak = float(levels[top]) - baseline
        if peak <= 0:
            raise MeasureError(f"pulse {count}: no positive peak between {start * 1e9:g} and {stop * 1e9:g} ns")

        check_time = float(points[top]) + DELAY
        trace.covers(time, start, check_time, f"residual check of pulse {count}")
        residuals.append(abs(trace.value_at(time, out, check_time) - baseline) / peak)

    return {"residual_pct": 100 * max(residuals)}


def from_files(names, step, spacing):
    records = []
    for name in names:
        record = wrdata.read(name, "time")
        records.append((record.scale, record.column("out")))
    return measure(records, step, spacing)
