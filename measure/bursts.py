"""Burst-to-burst testbench: a 300 mV burst, a gap (RST, a short PD pulse, or PD with IN at 0 V), then a 40 mV burst."""

import sys

from . import pattern
from .prbs import WINDOW, acquisition, bit_errors, ripple
from .waveform import MeasureError, column, mean, read, report, run_dir, setting

FIRST_BITS = 75
GAP = 25e-9
# the 400 ns window (50 bits) and then a whole PRBS7 period, so that every run length is seen after it
SECOND_BITS = 180
SECOND_SWING = 0.04


def second_start():
    return pattern.START + FIRST_BITS * pattern.BIT + GAP


def points():
    first = pattern.pwl_points(pattern.prbs7(FIRST_BITS), pattern.START, "{va1}", "{va0}")
    second = pattern.pwl_points(pattern.prbs7(SECOND_BITS), second_start(), "{vb1}", "{vb0}", rest=first[-1][1])
    return first + second[1:]


def figures(waves, vdd):
    time = column(waves, "time")
    start = second_start()
    if time[-1] < start + (SECOND_BITS - 1) * pattern.BIT:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the second burst does")
    bits = pattern.prbs7(SECOND_BITS)
    errors, wrong_starts = bit_errors(time, column(waves, "out"), vdd, start, bits, start + WINDOW)
    thr = column(waves, "thr")
    final = mean(time, thr, start + WINDOW, time[-1])
    return {
        "bit_errors": errors,
        "acq_ns": 1e9 * acquisition(time, thr, final, SECOND_SWING, start, wrong_starts),
        "thr_ripple_mv": 1e3 * ripple(time, thr, final, start + WINDOW),
    }


def main():
    report(figures(read(run_dir() / "bursts.txt"), setting("vdd")))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"bursts: {error}")
