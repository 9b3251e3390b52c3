"""Start-up testbench: VDD ramp with a 40 mV PRBS7 after it, then a reset, then a power-down pulse and its release."""

import sys

from . import pattern
from .prbs import WINDOW, bit_errors
from .waveform import MeasureError, at, column, crossings, last_outside, mean, read, report, run_dir, setting

RAMP = 10e-6
BITS = 200
RESET_AT = RAMP + 800e-9
RESET_END = RESET_AT + 25e-9
PULSE_AT = RAMP + 1600e-9
RELEASE = RAMP + 2100e-9
SETTLED = 2e-3
BIAS_NODES = ("ib_ti", "ib_cmp")


def points():
    """PRBS7 from the end of the ramp until the power-down pulse; IN then rests, so that the bias
    nodes settle after the release without the comparator's switching on them."""
    return pattern.pwl_points(pattern.prbs7(BITS), RAMP, "{vone}", "{vzero}")


def bit_count(until):
    return int(round((until - RAMP) / pattern.BIT))


def first_rise(time, values, level, after):
    moments = [moment for moment in crossings(time, values, level, "rise") if moment >= after]
    if not moments:
        raise MeasureError(f"no rising edge after {after:g} s")
    return moments[0]


def first_fall(time, values, level, after):
    moments = [moment for moment in crossings(time, values, level, "fall") if moment >= after]
    if not moments:
        raise MeasureError(f"no falling edge after {after:g} s")
    return moments[0]


def settle_time(time, waves, since, final_from, final_to):
    """The last moment between since and final_to at which a bias node lies more than 2 mV from its final value."""
    latest = since
    for name in BIAS_NODES:
        values = column(waves, name)
        final = mean(time, values, final_from, final_to)
        latest = max(latest, last_outside(time, values, final, SETTLED, since, final_to))
    return latest


def figures(waves, vdd):
    time = column(waves, "time")
    if time[-1] < RELEASE + 400e-9:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the release has settled")
    ready = column(waves, "ready")
    level = vdd / 2

    ramp_ready = first_rise(time, ready, level, 0.0)
    ramp_settled = settle_time(time, waves, 0.0, RESET_AT - 100e-9, RESET_AT)
    release_ready = first_rise(time, ready, level, RELEASE)
    release_settled = settle_time(time, waves, RELEASE, time[-1] - 100e-9, time[-1])
    clear_end = first_fall(time, column(waves, "clr"), level, RELEASE)

    out = column(waves, "out")
    ramp_errors, _ = bit_errors(time, out, vdd, RAMP, pattern.prbs7(bit_count(RESET_AT)), RAMP + WINDOW)
    reset_errors, _ = bit_errors(time, out, vdd, RAMP, pattern.prbs7(bit_count(PULSE_AT)), RESET_END + WINDOW)
    ramp_start = max(ramp_ready, ramp_settled) - RAMP
    release_start = max(release_ready, release_settled) - RELEASE
    return {
        "start_ns": 1e9 * max(ramp_start, release_start),
        "ramp_start_ns": 1e9 * ramp_start,
        "release_start_ns": 1e9 * release_start,
        "ready_vdd": float(at(time, column(waves, "vdd"), ramp_ready)),
        "clear_ns": 1e9 * (clear_end - RELEASE),
        "ramp_errors": ramp_errors,
        "reset_errors": reset_errors,
    }


def main():
    report(figures(read(run_dir() / "startup.txt"), setting("vdd")))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
