import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("configured", "schematic", "layout")
TYPICAL = "tt"


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    samples: int = 0
    values: list = field(default_factory=list)  # (corner, conditions, value)
    netlists: set = field(default_factory=set)


# CONFIGURATION
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def configuration(path, root):
    """Every table of the configuration and its includes, the included ones first."""
    top = read_toml(path)
    includes = top.get("include", [])
    merged = {"spec": [], "bench": [], "corner": [], "cell": []}
    for name in [includes] if isinstance(includes, str) else includes:
        for key, entries in configuration(Path(root) / name, root).items():
            merged[key] += entries
    for key in merged:
        merged[key] += top.get(key, [])
    return merged


def rows_of(config):
    rows = {}
    for entry in config["spec"]:
        if "name" not in entry or "figure" not in entry:
            raise TableError(f"a [[spec]] entry lacks its name or figure: {entry}")
        name = entry["name"]
        if name in rows:
            raise TableError(f"row {name} is given twice")
        rows[name] = Row(
            name=name,
            figure=entry["figure"],
            about=entry.get("about", ""),
            unit=entry.get("unit", ""),
            low=entry.get("min"),
            high=entry.get("max"),
            stretch=entry.get("stretch", False),
            samples=entry.get("samples", 0),
        )
    return rows


# SOURCE OF EACH FIGURE
def instantiated(deck):
    """Names of the subcircuits that a deck instantiates at its top level."""
    found = set()
    for line in Path(deck).read_text().splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            found.add(words[-1].lower())
    return found


def sources(config, root):
    """{bench: what its figures come from when signoff runs it with the configured netlists}."""
    drawn = {cell["name"].lower() for cell in config["cell"] if any(key in cell for key in ("layout", "extracted", "parasitics"))}
    found = {}
    for bench in config["bench"]:
        if "name" not in bench or ("deck" not in bench and "command" not in bench):
            raise TableError(f"a [[bench]] entry lacks its name, deck or command: {bench}")
        if "command" in bench:
            # The logic's commands run no corner; every other command simulates the model.
            found[bench["name"]] = "logic" if "no_corners" in bench else "model"
            continue
        deck = Path(root) / bench["deck"]
        if not deck.is_file():
            raise TableError(f"bench {bench['name']}: {deck} is missing")
        found[bench["name"]] = "extracted" if instantiated(deck) & drawn else "schematic"
    return found


def source_of(row, sources):
    bench = row.figure.split(".")[0]
    kind = sources.get(bench, "")
    # signoff marks a row schematic when any cell of its bench has no layout, as the kit's
    # inverters beside the extracted shaper in the aggressor bench.
    if "schematic" in row.netlists and kind == "extracted":
        return "extracted and schematic"
    if "layout" in row.netlists:
        return "extracted"
    return kind


# FIGURES
def read_values(path, rows, corners):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    if not lines:
        raise TableError(f"{path}: empty file")
    if lines[0] != COLUMNS:
        raise TableError(f"{path}:1: header is {','.join(lines[0])}, expected {','.join(COLUMNS)}")

    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields where the header names {len(COLUMNS)}")
        name, where, text, unit, netlist = fields
        if name not in rows:
            raise TableError(f"{path}:{number}: row {name} is in no configuration")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value '{text}' is not finite")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: netlist '{netlist}' is none of {', '.join(NETLISTS)}")
        if unit != rows[name].unit:
            raise TableError(f"{path}:{number}: unit '{unit}' where row {name} has '{rows[name].unit}'")

        # "tt", "tt csa_base=0.6" or "tt csa_base=1.2, 3sigma of 30 samples"
        place, _, statistic = where.partition(", ")
        corner, *conditions = place.split()
        if corner not in corners:
            raise TableError(f"{path}:{number}: '{where}' names no corner of the configuration")
        conditions = ", ".join([" ".join(conditions)] * bool(conditions) + [statistic] * bool(statistic))
        rows[name].values.append((corner, conditions, value))
        rows[name].netlists.add(netlist)
    return rows


# TABLE
def number(value):
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def limit(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.low is not None:
        return f"at least {number(row.low)}"
    if row.high is not None:
        return f"at most {number(row.high)}"
    return ""


def summary(row):
    """min, typ, max and status. typ is the tt figure; a row under mismatch has none, as its figures are bounds."""
    if not row.values:
        return "", "", "", "not built"
    numbers = [value for _, _, value in row.values]
    typical = sorted(value for corner, _, value in row.values if corner == TYPICAL)
    if row.samples or not typical:
        typ = ""
    elif typical[0] == typical[-1]:
        typ = number(typical[0])
    else:
        typ = f"{number(typical[0])} to {number(typical[-1])}"
    within = all((row.low is None or value >= row.low) and (row.high is None or value <= row.high) for value in numbers)
    status = "met" if within else "unmet"
    return number(min(numbers)), typ, number(max(numbers)), status + " (stretch)" * row.stretch


def conditions(row):
    found = dict.fromkeys(text for _, text, _ in row.values if text)
    return "; ".join(found)


def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def rst(rows, sources, date, command):
    lines = [
        ".. Generated by tools/datasheet_table.py. Edit the run, not this file.",
        "",
        f".. list-table:: Electrical characteristics, from ``{command}`` on {date}",
        "   :header-rows: 1",
        "   :widths: 14 34 8 8 8 12 6 10 10",
        "",
    ]
    header = ["row", "parameter", "min", "typ", "max", "limit", "unit", "netlist", "status"]
    body = []
    for row in rows.values():
        low, typ, high, status = summary(row)
        about = row.about or row.name
        if text := conditions(row):
            about += f" ({text})"
        body.append([f"``{row.name}``", escape(about), low, typ, high, limit(row), escape(row.unit),
                     source_of(row, sources) if row.values else sources.get(row.figure.split(".")[0], ""), status])
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's electrical table from a signoff run.")
    parser.add_argument("--values", type=Path, default=Path("build/signoff/iso_baseline/spec/values.csv"))
    parser.add_argument("--config", type=Path, default=Path("signoff/iso_baseline.toml"))
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root, for includes and decks")
    parser.add_argument("--date", required=True, help="day of the run that made the figures")
    parser.add_argument("--command", required=True, help="the command of that run")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet_table.rst"))
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"\d{4}-\d\d-\d\d", arguments.date):
        parser.error(f"--date {arguments.date} is not YYYY-MM-DD")
    try:
        config = configuration(arguments.root / arguments.config, arguments.root)
        rows = rows_of(config)
        corners = {corner["name"] for corner in config["corner"]}
        read_values(arguments.values, rows, corners)
        text = rst(rows, sources(config, arguments.root), arguments.date, arguments.command)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    built = sum(1 for row in rows.values() if row.values)
    print(f"datasheet_table: {len(rows)} rows, {built} with figures, {len(rows) - built} not built -> {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
