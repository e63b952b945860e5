import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def write_wrdata(path, names, *columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_cli(*arguments, env=None, cwd=ROOT):
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    clean.update(env or {})
    return subprocess.run(
        ["python3", "-m", "iso_measure", *map(str, arguments)],
        cwd=cwd,
        env=clean,
        capture_output=True,
        text=True,
        timeout=30,
    )


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found

