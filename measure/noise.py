"""Input-referred noise: integrated output noise over the low-frequency gain."""

import sys

import numpy as np

from .waveform import MeasureError, column, read, report, run_dir


def input_referred(frequency, output_density, input_density):
    """rms volts: sqrt of the output density's integral, over the gain at the lowest frequency."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies do not rise")
    if input_density[0] <= 0 or output_density[0] <= 0:
        raise MeasureError("the noise densities at the lowest frequency are not positive")
    gain = output_density[0] / input_density[0]
    return np.sqrt(np.trapezoid(output_density ** 2, frequency)) / gain


def main():
    waves = read(run_dir() / "noise.txt")
    vn = input_referred(np.real(column(waves, "frequency")), np.real(column(waves, "onoise_spectrum")),
                        np.real(column(waves, "inoise_spectrum")))
    report({"vn_mv": 1e3 * vn})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise: {error}")
