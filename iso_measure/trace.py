import numpy as np

from .wrdata import MeasureError


def tolerance(time):
    return 1e-9 * (time[-1] - time[0])


def covers(time, start, stop, what):
    slack = tolerance(time)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"record runs from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
            f"too short for the {what} from {start * 1e9:g} to {stop * 1e9:g} ns"
        )


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def segment(time, values, start, stop=None):
    stop = time[-1] if stop is None else stop
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return points, levels


def mean_between(time, values, start, stop):
    points, levels = segment(time, values, start, stop)
    area = np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


def crossings(time, values, level):
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rise = values[index + 1] - values[index]
        when = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / rise
        found.append((float(when), 1 if above[index + 1] else -1))
    return found
