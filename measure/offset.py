"""Slicing level of the offset testbench: PRBS7 to acquire, then a slow triangle through the threshold."""

import sys

import numpy as np

from . import pattern
from .waveform import MeasureError, at, column, crossings, read, report, run_dir, setting

COMMON_MODE = 0.9
ACQUIRE_BITS = 75
SETTLE = 20e-9
RAMP = 150e-9


def turn():
    return pattern.START + ACQUIRE_BITS * pattern.BIT


def points():
    bits = pattern.prbs7(ACQUIRE_BITS)
    corners = pattern.pwl_points(bits, pattern.START, "{vone}", "{vzero}")
    begin = turn()
    corners += [(begin + pattern.EDGE, "{vlow}"), (begin + SETTLE, "{vlow}"),
                (begin + SETTLE + RAMP, "{vhigh}"), (begin + SETTLE + 2 * RAMP, "{vlow}"),
                (begin + 2 * SETTLE + 2 * RAMP, "{vlow}")]
    return corners


def slice_level(time, stimulus, output, vdd):
    """Mean of the input levels at which OUT rises on the up-ramp and falls on the down-ramp."""
    begin = turn() + SETTLE
    end = begin + 2 * RAMP
    if time[-1] < end:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the triangle does")
    rises = [moment for moment in crossings(time, output, vdd / 2, "rise") if begin <= moment <= end]
    falls = [moment for moment in crossings(time, output, vdd / 2, "fall") if begin <= moment <= end]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"OUT switched {len(rises)} times up and {len(falls)} times down on the triangle, not once each")
    if not rises[0] < falls[0]:
        raise MeasureError("OUT fell before it rose on the triangle")
    return float(np.mean(at(time, stimulus, [rises[0], falls[0]])))


def main():
    waves = read(run_dir() / "offset.txt")
    level = slice_level(column(waves, "time"), column(waves, "in"), column(waves, "out"), setting("vdd"))
    report({"slice_mv": 1e3 * (level - COMMON_MODE)})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"offset: {error}")
