"""Slicing level of the offset testbench: PRBS7 to acquire, then a slow triangle through the threshold.

The level is split into the holds' errors, the TIAMP's (THR less the holds' average) and the comparator's
(IN less THR where OUT switches), so that a mismatch run shows which block each sample's offset comes from.
"""

import sys

import numpy as np

from . import pattern
from .prbs import WINDOW, bit_errors
from .waveform import MeasureError, at, column, crossings, mean, read, report, run_dir, setting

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


class OutsideEye(MeasureError):
    pass


def switching_moments(time, output, vdd):
    """When OUT rises on the up-ramp and falls on the down-ramp of the triangle."""
    begin = turn() + SETTLE
    end = begin + 2 * RAMP
    if time[-1] < end:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the triangle does")
    rises = [moment for moment in crossings(time, output, vdd / 2, "rise") if begin <= moment <= end]
    falls = [moment for moment in crossings(time, output, vdd / 2, "fall") if begin <= moment <= end]
    if not rises and not falls:
        raise OutsideEye("OUT did not switch on the triangle, which spans the eye, so the slicing level lies outside it")
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"OUT switched {len(rises)} times up and {len(falls)} times down on the triangle, not once each")
    if not rises[0] < falls[0]:
        raise MeasureError("OUT fell before it rose on the triangle")
    return np.array([rises[0], falls[0]])


def slice_level(time, stimulus, output, vdd):
    """Mean of the input levels at which OUT rises on the up-ramp and falls on the down-ramp."""
    return float(np.mean(at(time, stimulus, switching_moments(time, output, vdd))))


def figures(waves, vdd, swing):
    """The figures of one run; where the slicing level lies outside the eye, every figure but slice_mv and
    comparator_mv, with the reason."""
    time = column(waves, "time")
    stimulus, output = column(waves, "in"), column(waves, "out")
    thr, vpk, vbt = column(waves, "thr"), column(waves, "vpk"), column(waves, "vbt")
    try:
        moments = switching_moments(time, output, vdd)
        outside = None
    except OutsideEye as error:
        moments, outside = None, str(error)

    start = pattern.START
    errors, _ = bit_errors(time, output, vdd, start, pattern.prbs7(ACQUIRE_BITS), start + WINDOW)
    held_from, held_to = start + WINDOW, turn()
    mean_vpk = mean(time, vpk, held_from, held_to)
    mean_vbt = mean(time, vbt, held_from, held_to)
    mean_thr = mean(time, thr, held_from, held_to)
    result = {
        "bit_errors": errors,
        "vpk_mv": 1e3 * (mean_vpk - (COMMON_MODE + swing / 2)),
        "vbt_mv": 1e3 * (mean_vbt - (COMMON_MODE - swing / 2)),
        "tiamp_mv": 1e3 * (mean_thr - (mean_vpk + mean_vbt) / 2),
    }
    if outside:
        return result, outside
    level = float(np.mean(at(time, stimulus, moments)))
    result["slice_mv"] = 1e3 * (level - COMMON_MODE)
    result["comparator_mv"] = 1e3 * float(np.mean(at(time, stimulus, moments) - at(time, thr, moments)))
    return result, None


def main():
    waves = read(run_dir() / "offset.txt")
    result, outside = figures(waves, setting("vdd"), setting("swing"))
    # the other figures still count: a sample that does not slice must show its bit errors
    if outside:
        print(f"offset: {outside}; slice_mv and comparator_mv are not given")
    report(result)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"offset: {error}")
