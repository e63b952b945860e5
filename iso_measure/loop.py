import re
from pathlib import Path

import numpy as np

from . import wrdata
from .wrdata import MeasureError

CODES = range(8)
MID_CODE = 4


def crossover(frequency, ratio):
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, the loop has no gain to cross over")
    if ratio[0].real <= 0:
        raise MeasureError(f"T is {ratio[0]:.3g} at {frequency[0]:g} Hz, not negative feedback")

    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError(f"|T| never falls through 1 up to {frequency[-1]:g} Hz")
    after = int(below[0])
    before = after - 1

    # INTERPOLATION IN LOG F
    # The phase stays on the branch of the lowest frequency, so lag already present there counts against the margin.
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    log_frequency = np.log10(frequency[before : after + 1])
    log_magnitude = np.log10(magnitude[before : after + 1])
    share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    log_crossing = log_frequency[0] + share * (log_frequency[1] - log_frequency[0])
    phase_crossing = phase[before] + share * (phase[after] - phase[before])
    return {
        "dc_gain_db": 20 * np.log10(magnitude[0]),
        "crossover_hz": 10**log_crossing,
        "pm_deg": 180 + phase_crossing,
    }


def margins(frequency, ratio, crossover_hz):
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # GAIN MARGIN
    # Every crossing of -180 degrees (mod 360) above the crossover counts, and the worst one is kept.
    turns = np.floor((phase + 180) / 360)
    gains = []
    for index in np.nonzero(turns[1:] != turns[:-1])[0]:
        if frequency[index + 1] <= crossover_hz:
            continue
        edge = 360 * max(turns[index], turns[index + 1]) - 180
        share = (edge - phase[index]) / (phase[index + 1] - phase[index])
        log_magnitude = np.log10(magnitude[index]) + share * (np.log10(magnitude[index + 1]) - np.log10(magnitude[index]))
        gains.append(-20 * log_magnitude)
    if not gains:
        raise MeasureError(f"the phase never reaches -180 degrees up to {frequency[-1]:g} Hz, so the gain margin is unknown")

    # CLOSED-LOOP PEAKING
    closed = np.abs(ratio / (1 + ratio))
    return {"gm_db": min(gains), "peaking_db": 20 * np.log10(closed.max())}


def code_of(name):
    digits = re.findall(r"\d+", Path(name).stem)
    if len(digits) != 1:
        raise MeasureError(f"{name}: cannot tell the code from the file name")
    return int(digits[0])


def check_codes(codes):
    missing = [code for code in CODES if code not in codes]
    extra = sorted(code for code in codes if code not in CODES)
    if missing or extra:
        raise MeasureError(
            f"loop needs codes 0 to 7 exactly once; missing {missing or 'none'}, unexpected {extra or 'none'}"
        )


def measure(ratios):
    check_codes(ratios)

    results = {}
    for code in CODES:
        frequency, ratio = ratios[code]
        try:
            results[code] = crossover(frequency, ratio)
            results[code].update(margins(frequency, ratio, results[code]["crossover_hz"]))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None

    return {
        "pm_deg": min(result["pm_deg"] for result in results.values()),
        "pm_mid_deg": results[MID_CODE]["pm_deg"],
        "dc_gain_db": min(result["dc_gain_db"] for result in results.values()),
        "crossover_mhz": max(result["crossover_hz"] for result in results.values()) / 1e6,
        "gm_db": min(result["gm_db"] for result in results.values()),
        "peaking_db": max(result["peaking_db"] for result in results.values()),
    }


def from_files(names):
    codes = {}
    for name in names:
        code = code_of(name)
        if code in codes:
            raise MeasureError(f"code {code} given twice ({codes[code]} and {name})")
        codes[code] = name
    check_codes(codes)

    ratios = {}
    for code, name in codes.items():
        record = wrdata.read(name, "frequency")
        ratios[code] = (record.scale, record.complex_column("ratio"))
    return measure(ratios)
