# Waveform reading and edge timing

import re

import numpy as np


def read_wrdata(path, names):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Locate columns
    header = lines[0]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")

    # Parse rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # Drop repeated breakpoints
    time = data[:, 0]
    keep = np.concatenate(([True], np.diff(time) != 0))
    data = data[keep]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing")

    columns = {"time": data[:, 0]}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


def _crossing_indices(v, level, edge):
    above = np.asarray(v) >= level
    if edge == "rise":
        return np.flatnonzero(~above[:-1] & above[1:])
    if edge == "fall":
        return np.flatnonzero(above[:-1] & ~above[1:])
    raise ValueError(f"edge must be rise or fall, not {edge!r}")


def crossings(t, v, level, edge):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    index = _crossing_indices(v, level, edge)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def held_samples(t, v, hold, level):
    falls = crossings(t, hold, level, "fall")
    rises = crossings(t, hold, level, "rise")

    # Pair each fall with the next rise
    following = np.searchsorted(rises, falls, side="right")
    paired = following < len(rises)
    falls = falls[paired]
    middles = (falls + rises[following[paired]]) / 2
    return falls, np.interp(middles, t, v)


def interleave(times_a, values_a, times_b, values_b, count, start):
    times_a, values_a = np.asarray(times_a), np.asarray(values_a)
    times_b, values_b = np.asarray(times_b), np.asarray(values_b)
    after_a = times_a > start
    after_b = times_b > start

    # Merge by time, tagging channel B with 1
    times = np.concatenate((times_a[after_a], times_b[after_b]))
    values = np.concatenate((values_a[after_a], values_b[after_b]))
    channel = np.concatenate((np.zeros(after_a.sum(), int), np.ones(after_b.sum(), int)))
    order = np.lexsort((channel, times))
    values, channel = values[order], channel[order]

    # Start at the first A sample
    first = np.argmax(channel == 0) if np.any(channel == 0) else len(channel)
    values, channel = values[first:], channel[first:]
    if np.any(channel != np.arange(len(channel)) % 2):
        raise ValueError("channel samples do not alternate A, B")
    if len(values) < count:
        raise ValueError(f"{len(values)} interleaved samples, {count} needed")
    return values[:count]


def slew_at(t, v, level, edge, index=0):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    found = _crossing_indices(v, level, edge)
    if index >= len(found) or index < -len(found):
        raise ValueError(f"no {edge} crossing {index} through {level}")
    i = found[index]
    return (v[i + 1] - v[i]) / (t[i + 1] - t[i])


def printed_value(text, name):
    """The one value that an ngspice log prints as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"expected one {name} in the log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value
