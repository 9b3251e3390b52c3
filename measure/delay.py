"""Comparator delay at 10 mV overdrive, from the trip point of a slow DC sweep."""

import sys

import numpy as np

from .waveform import MeasureError, column, crossings, read, report, run_dir, setting

RISE_STEP = 20e-9
FALL_STEP = 100e-9


def trip_point(sweep, output, vdd):
    moments = crossings(sweep, output, vdd / 2, "rise")
    if len(moments) != 1:
        raise MeasureError(f"the output crossed mid-supply {len(moments)} times rising in the sweep, not once")
    return moments[0]


def delay(time, stimulus, output, trip, vdd, after, edge):
    """From the input crossing trip after a step to the output crossing mid-supply the same way."""
    input_edge = [moment for moment in crossings(time, stimulus, trip, edge) if moment >= after]
    if not input_edge:
        raise MeasureError(f"the input never crossed the trip point ({edge}) after {after:g} s")
    output_edge = [moment for moment in crossings(time, output, vdd / 2, edge) if moment >= input_edge[0]]
    if not output_edge:
        raise MeasureError(f"the output never switched ({edge}) after {after:g} s")
    return output_edge[0] - input_edge[0]


def main():
    vdd = setting("vdd")
    sweep = read(run_dir() / "delay_dc.txt")
    trip = trip_point(np.real(column(sweep, "in")), np.real(column(sweep, "out")), vdd)
    waves = read(run_dir() / "delay.txt")
    time, stimulus, output = column(waves, "time"), column(waves, "in"), column(waves, "out")
    report(figures(time, stimulus, output, trip, vdd))


def figures(time, stimulus, output, trip, vdd):
    rise = delay(time, stimulus, output, trip, vdd, RISE_STEP, "rise")
    fall = delay(time, stimulus, output, trip, vdd, FALL_STEP, "fall")
    return {"tpd_ns": 1e9 * max(rise, fall), "tpd_rise_ns": 1e9 * rise, "tpd_fall_ns": 1e9 * fall}


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"delay: {error}")
