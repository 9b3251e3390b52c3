"""Power-down supply current: the worse of IN at the common mode and IN at 0 V."""

import sys

from .waveform import MeasureError, column, mean, read, report, run_dir

SETTLE = 800e-9


def settled_current(waves):
    time = column(waves, "time")
    if time[-1] <= SETTLE:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {SETTLE:g} s")
    return mean(time, column(waves, "idd"), SETTLE, time[-1])


def main():
    cases = {name: settled_current(read(run_dir() / f"pd_{name}.txt")) for name in ("common", "zero")}
    report({"idd_ua": 1e6 * max(cases.values()), "idd_common_ua": 1e6 * cases["common"], "idd_zero_ua": 1e6 * cases["zero"]})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pd: {error}")
