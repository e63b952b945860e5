import argparse
import csv
import datetime
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iso_measure import wrdata  # noqa: E402
from iso_measure.wrdata import MeasureError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
LOOP_CODES = [0, 4, 7]
NOMINAL_STEP_MV = 30
RATE_COLUMNS = ["rate", "count_loss_pct", "baseline_shift_mv"]
SIZE_INCHES = (6, 4)
DPI = 100
CURVES = ["typ", "ac", "loop", "psrr", "linearity"]


class CurveError(Exception):
    pass


# RUN FOLDERS
def run_date(run):
    values = Path(run) / "spec" / "values.csv"
    if not values.is_file():
        raise CurveError(f"{run} is no signoff sim run folder ({values} is missing)")
    stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    return stamp.date().isoformat()


def bench_folder(runs, bench):
    found = [Path(run) for run in runs if (Path(run) / "spec" / bench).is_dir()]
    if not found:
        raise CurveError(f"no run folder holds the bench {bench} ({', '.join(map(str, runs))})")
    if len(found) > 1:
        raise CurveError(f"the bench {bench} is in more than one run folder ({', '.join(map(str, found))})")
    return found[0]


def data(run, bench, point, name, scale):
    path = Path(run).resolve() / "spec" / bench / point / name
    try:
        return wrdata.read(path, scale)
    except MeasureError as error:
        raise CurveError(str(error)) from None


# CURVE DATA
def loop_curve(ratio):
    """Magnitude in dB and unwrapped phase in degrees of a return ratio."""
    ratio = np.asarray(ratio, dtype=complex)
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.unwrap(np.angle(ratio)))


def linear_reference(amplitude, peak, nominal=NOMINAL_STEP_MV):
    """The peak that a linear shaper would reach, scaled from the nominal step's."""
    amplitude, peak = np.asarray(amplitude, dtype=float), np.asarray(peak, dtype=float)
    match = np.nonzero(np.isclose(amplitude, nominal))[0]
    if not match.size:
        raise CurveError(f"the linearity table has no {nominal} mV step to scale from")
    return peak[match[0]] * amplitude / nominal


def _table_lines(path):
    """Header and rows of the first table that names the rate columns, CSV or Markdown."""
    lines = path.read_text().splitlines()
    for start, line in enumerate(lines):
        if "|" in line:
            header = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if all(column in header for column in RATE_COLUMNS):
                rows = []
                for number, text in enumerate(lines[start + 1 :], start=start + 2):
                    if "|" not in text:
                        break
                    cells = [cell.strip() for cell in text.strip().strip("|").split("|")]
                    if all(set(cell) <= set("-: ") for cell in cells):
                        continue
                    rows.append((number, cells))
                return header, rows
        else:
            header = [cell.strip() for cell in next(csv.reader([line]), [])]
            if all(column in header for column in RATE_COLUMNS):
                rows = [(number, [cell.strip() for cell in cells])
                        for number, cells in enumerate(csv.reader(lines[start + 1 :]), start=start + 2) if cells]
                return header, rows
    raise CurveError(f"{path}: no table with the columns {', '.join(RATE_COLUMNS)}")


def read_rate(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    header, rows = _table_lines(path)
    index = [header.index(column) for column in RATE_COLUMNS]
    values = []
    for number, cells in rows:
        if len(cells) != len(header):
            raise CurveError(f"{path}:{number}: {len(cells)} fields where the header names {len(header)}")
        try:
            row = [float(cells[column]) for column in index]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in '{', '.join(cells)}'") from None
        if not all(np.isfinite(row)):
            raise CurveError(f"{path}:{number}: non-finite value")
        values.append(row)
    if len(values) < 2:
        raise CurveError(f"{path}: {len(values)} rows, need at least 2")
    table = np.array(values)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise CurveError(f"{path}: rate is not positive and increasing")
    return dict(zip(RATE_COLUMNS, table.T))


# PLOTS
def figure(title, caption, rows=1):
    chart, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    chart.suptitle(title, fontsize=10)
    chart.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    for axis in axes[:, 0]:
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
        axis.tick_params(labelsize=8)
    return chart, list(axes[:, 0])


def finish(chart):
    chart.tight_layout(rect=(0, 0.04, 1, 1))
    return chart


def typ_pulse(run, caption):
    chart, (axis,) = figure("Typ pulse, extracted, every corner", caption)
    for corner in CORNERS:
        record = data(run, "typ", corner, "out.dat", "time")
        time = record.scale * 1e9
        shown = (time >= 150) & (time <= 450)
        axis.plot(time[shown], record.column("out")[shown], linewidth=1, label=corner)
    axis.set_xlabel("time (ns)", fontsize=8)
    axis.set_ylabel("out (V)", fontsize=8)
    axis.legend(fontsize=7)
    return finish(chart)


def ac_gain(run, caption):
    chart, (axis,) = figure("AC gain from the input pin to out, extracted", caption)
    for corner in CORNERS:
        record = data(run, "ac_curve", corner, "gain.dat", "frequency")
        axis.semilogx(record.scale, record.column("gain_db"), linewidth=1, label=corner)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("gain (dB)", fontsize=8)
    axis.set_ylim(bottom=-20)
    axis.legend(fontsize=7)
    return finish(chart)


def loop_gain(run, caption):
    chart, (magnitude, phase) = figure("Restorer loop gain at tt, schematic with wire loads", caption, rows=2)
    for code in LOOP_CODES:
        record = data(run, "loop", "tt", f"loop{code}.dat", "frequency")
        gain_db, phase_deg = loop_curve(record.complex_column("ratio"))
        magnitude.semilogx(record.scale, gain_db, linewidth=1, label=f"code {code}")
        phase.semilogx(record.scale, phase_deg, linewidth=1, label=f"code {code}")
    magnitude.axhline(0, color="0.3", linewidth=0.6)
    phase.axhline(-180, color="0.3", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    magnitude.legend(fontsize=7)
    return finish(chart)


def supply_rejection(run, caption):
    chart, (axis,) = figure("Supply rejection from VDD to out, small-signal AC, extracted", caption)
    for corner in CORNERS:
        record = data(run, "psrr_curve", corner, "rejection.dat", "frequency")
        axis.semilogx(record.scale, record.column("rejection_db"), linewidth=1, label=corner)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("rejection (dB)", fontsize=8)
    axis.legend(fontsize=7)
    return finish(chart)


def linearity(run, caption):
    chart, (peak, shift) = figure("Peak and later baseline against CSA step, tt, extracted", caption, rows=2)
    record = data(run, "linearity", "tt", "linearity.dat", "amplitude_mv")
    amplitude, peaks = record.scale, record.column("peak_mv")
    peak.loglog(amplitude, peaks, "o-", markersize=3, linewidth=1, label="peak")
    peak.loglog(amplitude, linear_reference(amplitude, peaks), "--", linewidth=0.8,
                label=f"linear from the {NOMINAL_STEP_MV} mV step")
    shift.semilogx(amplitude, record.column("shift_mv"), "o-", markersize=3, linewidth=1)
    peak.set_ylabel("peak (mV)", fontsize=8)
    shift.set_ylabel("baseline 1 us later (mV)", fontsize=8)
    shift.set_xlabel("CSA step (mV), 30 mV nominal", fontsize=8)
    peak.legend(fontsize=7)
    return finish(chart)


def rate(path, caption):
    table = read_rate(path)
    chart, (loss, shift) = figure("Count loss and baseline shift against rate, on the model", caption, rows=2)
    rate_mcps = table["rate"] / 1e6
    loss.semilogx(rate_mcps, table["count_loss_pct"], "o-", markersize=3, linewidth=1)
    shift.semilogx(rate_mcps, table["baseline_shift_mv"], "o-", markersize=3, linewidth=1)
    loss.set_ylabel("count loss (%)", fontsize=8)
    shift.set_ylabel("baseline shift (mV)", fontsize=8)
    shift.set_xlabel("rate (Mcps)", fontsize=8)
    return finish(chart)


# CURVE NAME: (bench, drawing function, file name)
DRAWINGS = {
    "typ": ("typ", typ_pulse, "typ_pulse.png"),
    "ac": ("ac_curve", ac_gain, "ac_gain.png"),
    "loop": ("loop", loop_gain, "loop_gain.png"),
    "psrr": ("psrr_curve", supply_rejection, "supply_rejection.png"),
    "linearity": ("linearity", linearity, "linearity.png"),
}


def draw(runs, curves, name, out, rate_table=None):
    out = Path(out)
    charts = {}
    for curve in curves:
        bench, drawing, file_name = DRAWINGS[curve]
        run = bench_folder(runs, bench)
        charts[out / file_name] = drawing(run, f"{name}, run folder {run}, {run_date(run)}")
    if rate_table is not None:
        charts[out / "rate.png"] = rate(rate_table, f"{name}, table {rate_table}")
    out.mkdir(parents=True, exist_ok=True)
    for path, chart in charts.items():
        chart.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(chart)
    return list(charts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff sim run folders.")
    parser.add_argument("runs", nargs="*", type=Path, metavar="RUN", help="folders given to signoff sim --out")
    parser.add_argument("--name", required=True, help="the command that made the runs, printed under each curve")
    parser.add_argument("--out", type=Path, default=Path("doc/curves"))
    parser.add_argument("--only", nargs="+", choices=CURVES, default=None, help="these curves (default: all)")
    parser.add_argument("--rate", type=Path, help="a table of rate, count_loss_pct and baseline_shift_mv")
    arguments = parser.parse_args(argv)
    curves = arguments.only if arguments.only is not None else ([] if arguments.rate and not arguments.runs else CURVES)
    if curves and not arguments.runs:
        parser.error("give the run folders for the simulated curves")
    try:
        written = draw(arguments.runs, curves, arguments.name, arguments.out, arguments.rate)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"curves: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
