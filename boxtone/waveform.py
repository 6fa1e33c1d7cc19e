# ============================================================================
# waveform.py   Reader for ngspice wrdata files
# ============================================================================

from pathlib import Path

import numpy as np


# ----------------------------------------------------------------------------
# wrdata with wr_singlescale and wr_vecnames
# ----------------------------------------------------------------------------

def read_wrdata(path, names=()):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    check_header(path, header)
    if not rows:
        raise ValueError(f"{path}: header but no data")

    data = parse_rows(path, header, rows)
    check_time(path, data[:, 0])

    columns = dict(zip(header, data.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing column {' '.join(missing)}")
    return columns


def check_header(path, header):
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name, wr_singlescale not set")


def parse_rows(path, header, rows):
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")

    data = np.array([[number_or_nan(field) for field in fields] for fields in rows])
    bad = ~np.all(np.isfinite(data), axis=1)
    if np.any(bad):
        raise ValueError(f"{path}:{int(np.argmax(bad)) + 2}: entry is not a finite number")
    return data


def number_or_nan(field):
    try:
        return float(field)
    except ValueError:
        return np.nan


def check_time(path, time):
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise ValueError(f"{path}:{number}: time does not increase")
