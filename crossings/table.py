"""Types out the crossings table of doc/crossings.rst from the logs that make crossings leaves in build/crossings."""

import re
import sys
from pathlib import Path

# block, bench, and the figures shown with the worst case of each (max, min or largest magnitude)
BENCHES = [
    ("bias", "startup", [("start_ns", "max", "start-up {} ns")]),
    ("detectors", "det_loop", [("pm_peak_deg", "min", "peak {} deg"), ("pm_bottom_deg", "min", "bottom {} deg"),
                               ("tail_vsd_v", "min", "tail Vsd {} V")]),
    ("TIAMP", "tiamp_dc", [("tail_ratio_pct", "max", "tail ratio {} %"), ("thr_err_mv", "abs", "THR error {} mV")]),
    ("TIAMP", "tiamp_loop", [("pm_deg", "min", "margin {} deg")]),
    ("comparator", "delay", [("tpd_ns", "max", "delay {} ns")]),
    ("clear ladder", "reset", [("idd_ma", "max", "RST held {} mA"), ("vbt_clear_v", "min", "VBT clear {} V")]),
]
PRBS = [("bit_errors", "max", "{} bit errors"), ("acq_ns", "max", "acquisition {} ns"),
        ("thr_err_mv", "abs", "THR error {} mV"), ("thr_ripple_mv", "max", "THR ripple {} mV"),
        ("vpk_err_mv", "abs", "VPK error {} mV"), ("vbt_err_mv", "abs", "VBT error {} mV"),
        ("ovs_mv", "max", "overshoot {} mV")]
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[-\d.]+)*): (.*)$")


class TableError(Exception):
    pass


def parse(text, name):
    """Figures of each run in one crossing's log, as (bench, settings, figures)."""
    runs = []
    for line in text.splitlines():
        if not line or line.startswith(("row ", "Not a sign-off", "crossing ")):
            continue
        match = LINE.match(line)
        if not match:
            continue
        bench, _, settings, figures = match.groups()
        settings = dict(item.split("=") for item in settings.split())
        values = {}
        for item in figures.split(", "):
            key, _, value = item.partition("=")
            try:
                values[key] = float(value)
            except ValueError:
                raise TableError(f"{name}: {bench} prints {item!r}, not a number") from None
        runs.append((bench, settings, values))
    if not runs:
        raise TableError(f"{name}: no bench figures")
    return runs


def worst(values, how):
    if how == "max":
        return max(values)
    if how == "min":
        return min(values)
    return max(values, key=abs)


def summary(runs, bench, figures, swing=None):
    chosen = [values for name, settings, values in runs
              if name == bench and (swing is None or float(settings.get("swing", "nan")) == swing)]
    if not chosen:
        raise TableError(f"no {bench} run" + ("" if swing is None else f" at {swing * 1000:g} mV"))
    parts = []
    for key, how, text in figures:
        if any(key not in values for values in chosen):
            raise TableError(f"{bench} does not print {key}")
        parts.append(text.format(f"{worst([values[key] for values in chosen], how):.4g}"))
    return ", ".join(parts)


def crossing_name(stem):
    corner, vdd, temp = re.match(r"^(\w+)-([\d.]+)-(-?\d+)$", stem).groups()
    return f"{corner.replace('_', ' ')}, {vdd} V, {temp} C"


def rows(directory, run):
    logs = sorted(Path(directory).glob("*.log"))
    if not logs:
        raise TableError(f"no crossing logs in {directory}")
    table = []
    parsed = [(crossing_name(log.stem), parse(log.read_text(), log.name)) for log in logs]
    for block, bench, figures in BENCHES:
        for crossing, runs in parsed:
            table.append((block, bench, crossing, summary(runs, bench, figures), run))
    for swing in (0.04, 0.3):
        for crossing, runs in parsed:
            table.append(("slicer", f"prbs, {swing * 1000:g} mV", crossing, summary(runs, "prbs", PRBS, swing), run))
    return table


def rst(table):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 10 12 18 48 12", "",
             "   * - Block", "     - Bench", "     - Crossing", "     - Figures (worst over the runs)", "     - Run"]
    for row in table:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m crossings.table LOG_DIRECTORY RUN_NAME")
    try:
        sys.stdout.write(rst(rows(argv[1], argv[2])))
    except TableError as error:
        raise SystemExit(f"crossings table: {error}")


if __name__ == "__main__":
    main(sys.argv)
