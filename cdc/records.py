# ============================================================================
# records.py  reading ngspice wrdata records
# ============================================================================

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read(path, names):
    """Columns of an ngspice wrdata file, as {name: array} with 'time' first.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns whose even columns must all be the same time axis.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 2:
        raise RecordError(f"{path}: fewer than two points")
    if data.shape[1] != 2 * len(names):
        raise RecordError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not a finite number")
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise RecordError(f"{path}: column {column} is not the same time axis")
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    record = {"time": time}
    record.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return record


def logged_value(path, name):
    """The last 'name = number' line that ngspice printed in a log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                found = float(words[2])
            except ValueError:
                raise RecordError(f"{path}: '{line.strip()}' holds no number") from None
    if found is None:
        raise RecordError(f"{path}: no line '{name} = number'")
    return found
