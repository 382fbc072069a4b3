# ============================================================================
# rawfile.py: ngspice binary rawfile reader
# ============================================================================
"""Reads the real plots of a binary ngspice rawfile, as ngspice's write command makes it."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MARKER = b"Binary:\n"
NEEDED = ("plotname", "flags", "no. variables", "no. points", "variables")


class RawFileError(Exception):
    """The rawfile is missing, truncated or not what ngspice writes."""


@dataclass
class Plot:
    name: str
    names: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.names)}")
        return self.data[key]


def read_raw(path):
    """Every plot of the file, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no rawfile")
    blob = path.read_bytes()
    plots, position = [], 0
    while position < len(blob):
        plot, position = _plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: the file is empty")
    return plots


def _plot(blob, position, path):
    marker = blob.find(MARKER, position)
    if marker < 0:
        raise RawFileError(f"{path}: no 'Binary:' line after byte {position}; an ASCII or cut header is not read")
    try:
        lines = blob[position:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: the header at byte {position} holds bytes that are not text") from None
    header = _header(lines, path)
    if "real" not in header["flags"].lower():
        raise RawFileError(f"{path}: plot '{header['plotname']}' is not real; only transient and DC plots are read")
    count, points = header["no. variables"], header["no. points"]
    start = marker + len(MARKER)
    size = count * points * 8
    if start + size > len(blob):
        raise RawFileError(f"{path}: truncated, plot '{header['plotname']}' announces {points} points "
                           f"({size} bytes) and {len(blob) - start} bytes are left")
    values = np.frombuffer(blob, dtype="<f8", count=count * points, offset=start).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: plot '{header['plotname']}' holds values that are not finite")
    names = header["variables"]
    return Plot(header["plotname"], names, {name: values[:, index].copy() for index, name in enumerate(names)}), start + size


def _header(lines, path):
    header, rows = {}, iter(lines)
    for line in rows:
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: '{line[:60]}' is not a header line")
        if key in ("no. variables", "no. points"):
            try:
                header[key] = int(value)
            except ValueError:
                raise RawFileError(f"{path}: '{line.strip()}' gives no count") from None
        elif key == "variables":
            header[key] = [_variable(next(rows, ""), path) for _ in range(header.get("no. variables", 0))]
        else:
            header[key] = value.strip()
    if missing := [key for key in NEEDED if key not in header]:
        raise RawFileError(f"{path}: the header has no {', '.join(missing)}")
    if header["no. variables"] < 1 or header["no. points"] < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' is empty")
    return header


def _variable(line, path):
    words = line.split()
    if len(words) < 3 or not words[0].isdigit():
        raise RawFileError(f"{path}: '{line.strip()[:60]}' is not an entry of the list of variables")
    return words[1].lower()
