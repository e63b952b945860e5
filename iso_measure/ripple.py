import numpy as np

from . import trace, wrdata
from .wrdata import MeasureError

POINTS_PER_CYCLE = 64
FLOOR = 1e-12  # V, well under the resolution of the written data


def component(time, values, frequency):
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


def measure(time, vdd, out, frequency, cycles):
    if frequency <= 0 or cycles < 1:
        raise MeasureError(f"need a positive frequency and at least one cycle, got {frequency:g} Hz and {cycles}")
    time = np.asarray(time, dtype=float)
    window = cycles / frequency
    stop = float(time[-1])
    start = stop - window
    trace.covers(time, start, stop, f"last {cycles} cycles")

    # UNIFORM RESAMPLING OVER WHOLE CYCLES
    samples = start + np.arange(cycles * POINTS_PER_CYCLE) * window / (cycles * POINTS_PER_CYCLE)
    supply = abs(component(samples, np.interp(samples, time, vdd), frequency))
    output = abs(component(samples, np.interp(samples, time, out), frequency))
    if not np.isfinite(supply) or supply <= FLOOR:
        raise MeasureError(f"no {frequency:g} Hz component on vdd")
    if not np.isfinite(output) or output <= FLOOR:
        raise MeasureError(f"no {frequency:g} Hz component on out, rejection cannot be measured")
    return {"rejection_db": 20 * np.log10(supply / output)}


def from_file(name, frequency, cycles):
    record = wrdata.read(name, "time")
    return measure(record.scale, record.column("vdd"), record.column("out"), frequency, cycles)
