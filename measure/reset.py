"""Supply and IN currents with RST held after power-down release, IN at the common mode and at 0 V."""

import sys

import numpy as np

from .waveform import MeasureError, column, mean, read, report, run_dir

HELD_FROM = 300e-9
CASES = ("common", "zero")


def held(waves):
    """Mean supply current, mean IN current and the clear levels over the held part of the run."""
    time = column(waves, "time")
    if time[-1] <= HELD_FROM:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {HELD_FROM:g} s")
    return {name: mean(time, column(waves, name), HELD_FROM, time[-1]) for name in ("idd", "iin", "vpk", "vbt")}


def figures(cases):
    if set(cases) != set(CASES):
        raise MeasureError(f"cases {sorted(cases)} are not {list(CASES)}")
    worst_supply = max(case["idd"] for case in cases.values())
    worst_input = max(abs(case["iin"]) for case in cases.values())
    return {
        "idd_ma": 1e3 * worst_supply,
        "idd_common_ma": 1e3 * cases["common"]["idd"],
        "idd_zero_ma": 1e3 * cases["zero"]["idd"],
        "in_ua": 1e6 * worst_input,
        "in_zero_ua": 1e6 * cases["zero"]["iin"],
        "vpk_clear_v": cases["common"]["vpk"],
        "vbt_clear_v": cases["common"]["vbt"],
        "vbt_clear_zero_v": cases["zero"]["vbt"],
    }


def main():
    folder = run_dir()
    report(figures({name: held(read(folder / f"reset_{name}.txt")) for name in CASES}))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"reset: {error}")
