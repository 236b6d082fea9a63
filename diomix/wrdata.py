import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class WaveformError(ValueError):
    """A wrdata file that is missing, truncated, garbled or short of a column."""


class Waveform:
    """Columns of one wrdata file, looked up by their ngspice names."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = tuple(names)
        self.data = data
        self._index = {name: column for column, name in enumerate(self.names)}

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return name in self._index

    def __getitem__(self, name):
        if name not in self._index:
            raise WaveformError(f"{self.path}: no column {name!r} (has {' '.join(self.names)})")
        return self.data[:, self._index[name]]

    @property
    def time(self):
        return self.data[:, 0]

    def renamed(self, names):
        """The same columns with some of them under other names."""
        new = [names.get(name, name) for name in self.names]
        if len(set(new)) != len(new):
            raise WaveformError(f"{self.path}: renaming gives two columns of one name")
        return Waveform(self.path, new, self.data)


def read_wrdata(path, columns=(), min_rows=3, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Every column named in columns must be present, and the first column must
    be scale ("frequency" for an .ac run, the swept source for a DC run) and
    must increase. Raises WaveformError for any file
    that cannot be trusted as a complete run.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None

    if not text.strip():
        raise WaveformError(f"{path}: empty, no header")

    # ngspice ends every row with a newline, so a missing one means the
    # writer stopped mid-row even when the cut left a valid number behind.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: ends mid-row")

    # HEADER
    lines = text[:-1].split("\n")
    names = lines[0].split()
    if not names or all(NUMBER.fullmatch(name) for name in names):
        raise WaveformError(f"{path}: no header line")
    if names[0] != scale:
        raise WaveformError(f"{path}: header starts with {names[0]!r}, not {scale!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: header repeats {', '.join(repeated)}")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise WaveformError(f"{path}:{number}: {field!r} is not a number")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value out of range")
        rows.append(row)

    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows, dtype=float)
    backward = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if backward.size:
        raise WaveformError(f"{path}:{backward[0] + 3}: {scale} does not increase")

    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    return Waveform(path, names, data)
