"""Figures of the prbs testbench: bit errors, threshold error, acquisition, current, detector errors."""

import sys

import numpy as np

from . import pattern
from .waveform import MeasureError, at, column, crossings, last_outside, mean, read, report, run_dir, setting

COMMON_MODE = 0.9
WINDOW = 400e-9
SAMPLE = 6e-9
BITS = 182
TRIP_FROM = 250e-9


def sliced(time, out, vdd, start, bits):
    """Logic level of OUT 6 ns into each bit from start."""
    when = start + np.arange(len(bits)) * pattern.BIT + SAMPLE
    return (at(time, out, when) > vdd / 2).astype(int), when - SAMPLE


def bit_errors(time, out, vdd, start, bits, after):
    read_bits, starts = sliced(time, out, vdd, start, bits)
    wrong = read_bits != np.asarray(bits)
    return int(np.sum(wrong & (starts >= after))), starts[wrong]


def trip_offset(time, stimulus, threshold, output, vdd):
    """Comparator trip point less its threshold, averaged over one rising and one falling crossing after
    the trip core's own start-up (TRIP_FROM)."""
    rises = [moment for moment in crossings(time, output, vdd / 2, "rise") if moment >= TRIP_FROM]
    falls = [moment for moment in crossings(time, output, vdd / 2, "fall") if moment >= TRIP_FROM]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"the trip comparator switched {len(rises)} times up and {len(falls)} times down, not once each")
    moments = np.array([rises[0], falls[0]])
    return float(np.mean(at(time, stimulus, moments) - at(time, threshold, moments)))


def acquisition(time, threshold, final, swing, start, wrong_starts):
    """From start until THR stays within 5 % of swing of final and every later bit is right."""
    settled = last_outside(time, threshold, final, 0.05 * swing, start)
    last_wrong = wrong_starts[-1] + pattern.BIT if len(wrong_starts) else start
    return max(settled, last_wrong) - start


def ripple(time, threshold, final, after):
    """Largest excursion of THR from its final value after the acquisition window."""
    return float(np.max(np.abs(threshold[time >= after] - final)))


def overshoot(time, held, final, start, stop, sign):
    """How far a hold went past its final value from the end of its attack (its first crossing of that
    value in the attack direction, sign +1 for the peak and -1 for the bottom) until stop."""
    edge = "rise" if sign > 0 else "fall"
    ends = [moment for moment in crossings(time, held, final, edge) if start <= moment <= stop]
    if not ends:
        return 0.0
    inside = (time >= ends[0]) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no samples after the end of the attack")
    return max(0.0, float(np.max(sign * (held[inside] - final))))


def figures(waves, vdd, swing, polarity):
    time = column(waves, "time")
    start = pattern.START
    after = start + WINDOW
    stop = time[-1]
    count = int((stop - start - SAMPLE) // pattern.BIT) + 1
    if count < BITS - 2:
        raise MeasureError(f"the run ends at {stop:g} s, {BITS - count} bits before the pattern does")
    bits = pattern.bits_for(polarity, min(count, BITS))

    errors, wrong_starts = bit_errors(time, column(waves, "out"), vdd, start, bits, after)
    thr = column(waves, "thr")
    vpk = column(waves, "vpk")
    vbt = column(waves, "vbt")
    mean_thr = mean(time, thr, after, stop)
    mean_vpk = mean(time, vpk, after, stop)
    mean_vbt = mean(time, vbt, after, stop)
    trip = trip_offset(time, column(waves, "trip_in"), column(waves, "trip_thr"), column(waves, "trip_out"), vdd)
    supply = mean(time, column(waves, "idd"), after, stop)

    peak_over = overshoot(time, vpk, mean_vpk, start, after, 1)
    bottom_over = overshoot(time, vbt, mean_vbt, start, after, -1)
    return {
        "bit_errors": errors,
        "thr_err_mv": 1e3 * abs(mean_thr + trip - COMMON_MODE),
        "thr_shift_mv": 1e3 * (mean_thr - COMMON_MODE),
        "trip_mv": 1e3 * trip,
        "acq_ns": 1e9 * acquisition(time, thr, mean_thr, swing, start, wrong_starts),
        "thr_ripple_mv": 1e3 * ripple(time, thr, mean_thr, after),
        "vpk_ripple_mv": 1e3 * ripple(time, vpk, mean_vpk, after),
        "vbt_ripple_mv": 1e3 * ripple(time, vbt, mean_vbt, after),
        "idd_ma": 1e3 * supply,
        "vpk_err_mv": 1e3 * abs(mean_vpk - (COMMON_MODE + swing / 2)),
        "vbt_err_mv": 1e3 * abs(mean_vbt - (COMMON_MODE - swing / 2)),
        "vpk_shift_mv": 1e3 * (mean_vpk - (COMMON_MODE + swing / 2)),
        "vbt_shift_mv": 1e3 * (mean_vbt - (COMMON_MODE - swing / 2)),
        "ovs_mv": 1e3 * max(peak_over, bottom_over),
    }


def main():
    waves = read(run_dir() / "prbs.txt")
    report(figures(waves, setting("vdd"), setting("swing"), int(setting("polarity"))))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"prbs: {error}")
