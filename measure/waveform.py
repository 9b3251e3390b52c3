"""Waveforms written by ngspice's wrdata, and the few operations the benches need on them."""

import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(path)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} = {value!r} is not a number") from None


def read(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector comes as two columns of the same name (real, imaginary) and is returned complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not every value is finite")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} among {', '.join(waves)}") from None


def at(time, values, when):
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError(f"a sample time lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(when, time, values)


def mean(time, values, start, stop):
    """Time-weighted mean between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def crossings(time, values, level, edge):
    """Times at which values cross level, interpolated; edge is 'rise' or 'fall'."""
    above = values > level
    if edge == "rise":
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    t0, t1 = time[starts], time[starts + 1]
    v0, v1 = values[starts], values[starts + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_outside(time, values, centre, band, start, stop=None):
    """The last time between start and stop at which values lie outside centre +- band, or start if never."""
    inside = (time >= start) & (time <= (time[-1] if stop is None else stop))
    outside = np.abs(values - centre) > band
    hits = np.nonzero(inside & outside)[0]
    if len(hits) == 0:
        return start
    last = hits[-1]
    if last + 1 >= len(time):
        return time[-1]
    edge = centre + np.sign(values[last] - centre) * band
    t0, t1, v0, v1 = time[last], time[last + 1], values[last], values[last + 1]
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0)


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
