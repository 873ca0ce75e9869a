"""Reader for ngspice wrdata files written with wr_vecnames and wr_singlescale."""

import math


class WaveformError(Exception):
    """A waveform file that is missing, empty or not what the bench wrote."""


def read(path):
    """Return (names, columns): the scale first, each vector a list of float or complex.

    Lines starting with # are skipped. ngspice writes none, and the generated test cases carry one.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value not finite")
        rows.append(values)

    # a complex vector appears as two columns under one name
    names, columns, index = [], [], 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append([complex(row[index], row[index + 1]) for row in rows])
            index += 2
        else:
            columns.append([row[index] for row in rows])
            index += 1
        names.append(name)

    scale = columns[0]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveformError(f"{path}: scale {names[0]} is not increasing")
    return names, columns


def vector(path, name):
    """Return (scale, values) of one named vector."""
    names, columns = read(path)
    key = name.lower()
    for found, column in zip(names, columns):
        if found.lower() == key:
            return columns[0], column
    raise WaveformError(f"{path}: no vector {name} (has {', '.join(names[1:])})")


def at(scale, values, point):
    """Linear interpolation of values at one point inside the scale."""
    if not scale[0] <= point <= scale[-1]:
        raise WaveformError(f"point {point:g} outside {scale[0]:g} to {scale[-1]:g}")
    low, high = 0, len(scale) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if scale[middle] <= point:
            low = middle
        else:
            high = middle
    span = scale[high] - scale[low]
    weight = (point - scale[low]) / span
    return values[low] + weight * (values[high] - values[low])
