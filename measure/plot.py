"""PNG of a prbs run: IN, THR, VPK, VBT and OUT."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .waveform import MeasureError, column, read  # noqa: E402


def plot(runs, target):
    figure, axes = plt.subplots(2, len(runs), figsize=(6 * len(runs), 5), sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": [3, 1]})
    for index, path in enumerate(runs):
        waves = read(path)
        time = 1e9 * column(waves, "time")
        analog, logic = axes[0][index], axes[1][index]
        analog.plot(time, column(waves, "in"), color="0.75", linewidth=0.6, label="IN")
        for name, colour in (("vpk", "tab:red"), ("vbt", "tab:blue"), ("thr", "k")):
            analog.plot(time, column(waves, name), color=colour, linewidth=1.0, label=name.upper())
        analog.set_ylabel("V")
        analog.legend(loc="upper right", fontsize=7, ncol=4)
        analog.set_title(str(path).split("/")[-2].replace("_", " "), fontsize=8)
        logic.plot(time, column(waves, "out"), color="tab:green", linewidth=0.6)
        logic.set_ylabel("OUT (V)")
        logic.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    try:
        plot(sys.argv[1:-1], sys.argv[-1])
    except (MeasureError, IndexError) as error:
        sys.exit(f"plot: {error}")
