"""Types out the README's results table from the tables that signoff run writes (build/signoff/NAME/spec/table.md).

python -m report.table PENDING CONFIG RUN [CONFIG RUN ...]

Each CONFIG is a signoff configuration and RUN the folder of its run. A row's name comes from its about text,
its status from the run's table and from the pending list, and its source from the configuration: the benches
of a configuration with a drawn cell simulate that cell's extracted netlist, unless the bench's deck includes
one of the drawn cell's schematic files itself.
"""

import sys
import tomllib
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


def specs(config):
    """The [[spec]] rows of a configuration and of the files it includes, its kind, its drawn cells, the benches
    that hold the schematic of a drawn cell, and the names of all its benches."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{config}: no such configuration")
    tables = included(path, tomllib.loads(path.read_text()))
    rows = [spec for table in tables for spec in table.get("spec", [])]
    kind = next((table["kind"] for table in tables if "kind" in table), None)
    names, files = [], set()
    for table in tables:
        for cell in table.get("cell", []):
            if "layout" in cell:
                names.append(cell["name"])
                files |= {cell["schematic"]} if isinstance(cell["schematic"], str) else set(cell["schematic"])
    benches = [bench for table in tables for bench in table.get("bench", [])]
    schematic = {bench["name"] for bench in benches if "deck" in bench and includes(Path(bench["deck"])) & files}
    return rows, kind, names, schematic, {bench["name"] for bench in benches}


def included(path, data):
    """A configuration's tables, those of the files that it includes (one name or a list) coming first, and of
    the files that those include in turn."""
    names = data.get("include", [])
    tables = []
    for name in [names] if isinstance(names, str) else names:
        # as in signoff, an included file is named from the project's top folder, where this runs
        include = Path(name)
        if not include.is_file():
            raise TableError(f"{path}: included file {include} is missing")
        tables += included(include, tomllib.loads(include.read_text()))
    return tables + [data]


def includes(deck, seen=None):
    """Every file that a deck includes, and the files that those include in turn."""
    if not deck.is_file():
        raise TableError(f"{deck}: no such deck")
    seen = set() if seen is None else seen
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] not in seen:
            seen.add(words[1])
            if Path(words[1]).is_file():
                includes(Path(words[1]), seen)
    return seen


def pending(path):
    """Keys of the pending list."""
    if not Path(path).is_file():
        raise TableError(f"{path}: no pending list")
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def parse(path):
    """The rows of a run's table.md as dictionaries keyed by HEADER."""
    if not Path(path).is_file():
        raise TableError(f"{path}: no table")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or cells(lines[0]) != HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise TableError(f"{path}: not a signoff table")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(HEADER):
            raise TableError(f"{path}: {line!r} has {len(row)} cells, not {len(HEADER)}")
        rows.append(dict(zip(HEADER, row)))
    return rows


def cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def status(row, key, keys, built):
    """A row's status; built says whether the configuration has the bench that the row reads."""
    text = row["Status"]
    if text.startswith("met"):
        return "met"
    if "(stretch)" in text:
        return "missed (stretch, gates nothing)"
    if key in keys:
        if text.startswith("missed"):
            return "pending"
        return "pending (not measured)" if built else "pending (not built)"
    if text.startswith(("missed", "not measured")):
        return "missed"
    raise TableError(f"{key}: status {text!r} not understood")


def source(spec, kind, drawn, schematic, measured):
    if not measured:
        return "-"
    if kind == "analog":
        return "extracted layout"
    if drawn and spec["figure"].split(".")[0] not in schematic:
        return f"schematic, {' and '.join(drawn)} extracted"
    return "schematic"


def rows(pending_path, pairs):
    """Markdown lines of the results table for (config, run folder) pairs."""
    keys = pending(pending_path)
    out = ["| Row | What | Limit | Worst | Where | Status | From |", "|---|---|---|---|---|---|---|"]
    for config, run in pairs:
        spec_rows, kind, drawn, schematic, benches = specs(config)
        name = Path(config).stem
        by_about = {}
        for spec in spec_rows:
            if "about" not in spec:
                raise TableError(f"{config}: row {spec['name']} has no about text")
            by_about[spec["about"]] = spec
        table = parse(Path(run) / "spec" / "table.md")
        for row in table:
            spec = by_about.get(row["Row"])
            if spec is None:
                raise TableError(f"{run}: row {row['Row']!r} is in no [[spec]] of {config}")
            key = f"{name}:spec:{spec['name']}"
            measured = row["Worst"] != ""
            worst = f"{row['Worst']} {row['Unit']}".strip() if measured else "none"
            built = spec["figure"].split(".")[0] in benches
            label = spec["name"] if kind != "analog" else f"{spec['name']} ({name})"
            out.append(f"| {label} | {row['Row']} | {row['Limit']} | {worst} | {row['Where'] or '-'} | "
                       f"{status(row, key, keys, built)} | {source(spec, kind, drawn, schematic, measured)} |")
        missing = {spec["name"] for spec in spec_rows} - {by_about[row["Row"]]["name"] for row in table}
        if missing:
            raise TableError(f"{run}: no figure line for {', '.join(sorted(missing))}")
    return out


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print(__doc__, file=sys.stderr)
        return 2
    pairs = list(zip(argv[1::2], argv[2::2]))
    try:
        print("\n".join(rows(argv[0], pairs)))
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"report.table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
