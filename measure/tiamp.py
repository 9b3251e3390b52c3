"""TIAMP at 300 mV swing: imbalance of the split tails, and THR against the holds' average."""

import sys

from .waveform import MeasureError, column, read, report, run_dir

def imbalance(tail_a1, tail_a2, tail_b1, tail_b2):
    """Worst of the two sides of each pair and of pair A against pair B, in percent."""
    currents = (tail_a1, tail_a2, tail_b1, tail_b2)
    if min(currents) <= 0:
        raise MeasureError(f"a tail carries no current ({', '.join(f'{value:.3g}' for value in currents)} A)")
    ratios = (tail_a1 / tail_a2, tail_b1 / tail_b2, (tail_a1 + tail_a2) / (tail_b1 + tail_b2))
    return 100 * max(abs(ratio - 1) for ratio in ratios)


def figures(waves):
    values = {name: float(column(waves, name)[0]) for name in ("thr", "peak", "bottom", "tail_a1", "tail_a2", "tail_b1", "tail_b2")}
    a1, a2, b1, b2 = (values[name] for name in ("tail_a1", "tail_a2", "tail_b1", "tail_b2"))
    return {
        "tail_ratio_pct": imbalance(a1, a2, b1, b2),
        "tail_sides_pct": 100 * max(abs(a1 / a2 - 1), abs(b1 / b2 - 1)),
        "tail_pairs_pct": 100 * abs((a1 + a2) / (b1 + b2) - 1),
        "thr_err_mv": 1e3 * (values["thr"] - (values["peak"] + values["bottom"]) / 2),
    }


def main():
    report(figures(read(run_dir() / "tiamp_dc.txt")))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"tiamp_dc: {error}")
