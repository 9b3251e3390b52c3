"""Loop gain by Middlebrook's double injection, and its phase margin.

The deck breaks the loop with `vinj INPUT OUTPUT dc 0 ac ...` and `iinj 0 OUTPUT dc 0 ac ...`, runs one AC
analysis with the voltage source driven (vectors p and q, the input- and output-side voltages) and one with
the current source driven (vector current, the current of vinj).
"""

import sys

import numpy as np

from .waveform import MeasureError, column, read, report, run_dir


def loop_gain(p, q, current):
    voltage_ratio = -q / p
    into_input = -current
    current_ratio = (1 - into_input) / into_input
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz, at the first crossing of |T| = 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below one from the start")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"the loop gain never falls below one up to {frequency[-1]:g} Hz")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so the feedback is positive")
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    unity = 10 ** (np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1])))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + crossing, unity


def from_files(voltage_file, current_file):
    try:
        return margin_of(voltage_file, current_file)
    except MeasureError as error:
        raise MeasureError(f"{voltage_file.name if hasattr(voltage_file, 'name') else voltage_file}: {error}") from None


def margin_of(voltage_file, current_file):
    voltage = read(voltage_file)
    current = read(current_file)
    frequency = np.real(column(voltage, "frequency"))
    if not np.array_equal(frequency, np.real(column(current, "frequency"))):
        raise MeasureError(f"{voltage_file} and {current_file} are on different frequency grids")
    gain = loop_gain(column(voltage, "p"), column(voltage, "q"), column(current, "current"))
    return margin(frequency, gain)


def worst(cases):
    """The case with the lowest phase margin, from {name: (margin, unity)}."""
    if not cases:
        raise MeasureError("no loop was measured")
    return min(cases.items(), key=lambda item: item[1][0])


def tiamp():
    folder = run_dir()
    cases = {name: from_files(folder / f"{name}_v.txt", folder / f"{name}_i.txt") for name in ("swing40", "swing300")}
    name, (phase, unity) = worst(cases)
    report({"pm_deg": phase, "ugf_mhz": unity / 1e6})


CURRENTS = ("0", "50n", "150n", "500n", "1.5u", "5u", "10u")


def detectors():
    folder = run_dir()
    figures = {}
    for side in ("peak", "bottom"):
        cases = {current: from_files(folder / f"{side}_{current}_v.txt", folder / f"{side}_{current}_i.txt")
                 for current in CURRENTS}
        current, (phase, unity) = worst(cases)
        figures[f"pm_{side}_deg"] = phase
        figures[f"ugf_{side}_mhz"] = unity / 1e6
    report(figures)


if __name__ == "__main__":
    try:
        {"tiamp": tiamp, "detectors": detectors}[sys.argv[1]]()
    except (MeasureError, KeyError, IndexError) as error:
        sys.exit(f"loop: {error}")
