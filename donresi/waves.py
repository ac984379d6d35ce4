"""Reading ngspice wrdata tables."""
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a table written by `wrdata` with `wr_singlescale` and `wr_vecnames` set.

    Returns a dict of numpy arrays keyed by vector name, with "time" first.
    Every name asked for must be present and every row must parse.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: too few lines")

    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    table = np.array(rows)

    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, table[:, index])
    missing = [name for name in ["time", *names] if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: missing vectors {', '.join(missing)}")
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: columns[name.lower()] for name in ["time", *names]}
