import os
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def resolve(name):
    path = Path(name)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not path.is_absolute():
        path = Path(base) / path
    return path


_VOLTAGE = re.compile(r"^v\(([^,()]+)\)$")
_PAIRS = (
    re.compile(r"^(?P<base>.+)_(?P<part>re|im)$"),
    re.compile(r"^(?P<part>real|imag|re|im)\((?P<base>.+)\)$"),
)


def _key(name):
    name = name.strip().lower()
    match = _VOLTAGE.match(name)
    return match.group(1) if match else name


class Waveform:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        found = [index for index, heading in enumerate(self.names) if index and _key(heading) == _key(name)]
        if not found:
            raise MeasureError(f"{self.path}: no column {name} (has {' '.join(self.names[1:])})")
        if len(found) > 1:
            raise MeasureError(f"{self.path}: column {name} appears {len(found)} times")
        return self.data[:, found[0]]

    def complex_column(self, name=None):
        pairs = self._complex_pairs()
        if name is not None:
            pairs = {base: pair for base, pair in pairs.items() if base == _key(name)}
        if not pairs:
            wanted = f" for {name}" if name else ""
            raise MeasureError(f"{self.path}: no real and imaginary columns{wanted} (has {' '.join(self.names[1:])})")
        if len(pairs) > 1:
            raise MeasureError(f"{self.path}: several complex vectors ({', '.join(sorted(pairs))}), name one")
        real, imaginary = next(iter(pairs.values()))
        return self.data[:, real] + 1j * self.data[:, imaginary]

    def _complex_pairs(self):
        parts = {}
        for index, heading in enumerate(self.names[1:], start=1):
            for pattern in _PAIRS:
                match = pattern.match(heading.lower())
                if match:
                    part = "re" if match.group("part").startswith("re") else "im"
                    parts.setdefault(_key(match.group("base")), {}).setdefault(part, []).append(index)
                    break
        pairs = {}
        for base, found in parts.items():
            if len(found.get("re", [])) == 1 and len(found.get("im", [])) == 1:
                pairs[base] = (found["re"][0], found["im"][0])

        # wrdata of a complex vector writes its name twice, real part first
        keys = [_key(heading) for heading in self.names]
        for index in range(1, len(keys) - 1):
            if keys[index] == keys[index + 1] and keys.count(keys[index]) == 2:
                pairs.setdefault(keys[index], (index, index + 1))
        return pairs


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(name, scale):
    path = resolve(name)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names or any(_is_number(heading) for heading in names):
        raise MeasureError(f"{path}: first line holds no vector names (wr_vecnames not set?)")
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: scale is {names[0]}, expected {scale}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if scale == "frequency":
        if data[0, 0] <= 0 or np.any(steps <= 0):
            raise MeasureError(f"{path}: frequency is not positive and increasing")
    elif np.any(steps < 0):
        row = int(np.nonzero(steps < 0)[0][0]) + 3
        raise MeasureError(f"{path}:{row}: {scale} runs backwards")
    return Waveform(path, names, data)
