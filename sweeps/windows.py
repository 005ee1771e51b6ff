import argparse
from pathlib import Path

import numpy as np

Z0 = 50.0


class SweepError(Exception):
    pass


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * Z0) / 1e-3)


def read_window(path, columns):
    """The columns of one wrdata window, each as an array, after checking its header and every value."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        raise SweepError(f"{path} does not start with the columns {' '.join(columns)}")
    if len(lines) < 3:
        raise SweepError(f"{path} holds no waveform")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(columns):
            raise SweepError(f"{path}, line {number}: {len(line)} values, not {len(columns)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise SweepError(f"{path} holds a value that is not a number ({error})")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path} holds a value that is not finite")
    return data.T


def record_arguments(description, windows):
    """The arguments of a script that reads one sweep's windows and writes its record."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("windows", type=Path, help=f"the run folder of {windows}")
    parser.add_argument("output", type=Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--command", required=True)
    return parser.parse_args()
