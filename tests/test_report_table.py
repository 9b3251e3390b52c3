import shutil
from pathlib import Path

import pytest

from report import table

CASES = Path(__file__).parent / "cases" / "results"


@pytest.fixture
def here(tmp_path, monkeypatch):
    """A copy of the cases, as the working folder, since a configuration names its include from there."""
    folder = tmp_path / "results"
    shutil.copytree(CASES, folder)
    monkeypatch.chdir(folder)
    return folder


def lines(here, pairs=(("mini.toml", "run"), ("mini_core.toml", "run_core"))):
    return {line.split(" | ")[0][2:]: line for line in table.rows("pending", pairs)[2:]}


def test_status_and_source_of_each_row(here):
    out = lines(here)
    assert out["slice"] == ("| slice | PRBS7 bit errors after 400 ns | at most 0 | 0 | tt polarity=1 swing=0.04 | met | "
                            "schematic, core extracted |")
    assert "| 1450 ns | ss polarity=-1 swing=0.04 | pending | schematic, core extracted |" in out["acquisition"]
    assert out["model_agreement"].endswith("| at most 2 | none | - | pending (not built) | - |")
    assert out["thr_mean"].endswith("| at most 2 | none | - | pending (not measured) | - |")
    assert out["tail_ratio"].endswith("| 1.308 % | ss | met | schematic |")
    assert "| missed (stretch, gates nothing) |" in out["noise_stretch"]
    assert out["cmp_delay (mini_core)"].endswith("| 2.3097 ns | ss | met | extracted layout |")


def test_a_missed_row_off_the_pending_list_stays_missed(here):
    assert "| 6.74 mV | ff polarity=-1 swing=0.04 | missed | schematic, core extracted |" in lines(here)["overshoot_40"]


def test_order_follows_the_run_table(here):
    names = list(lines(here))
    assert names == ["slice", "acquisition", "model_agreement", "tail_ratio", "noise_stretch", "overshoot_40",
                     "thr_mean", "cmp_delay (mini_core)"]


def test_missing_table_fails(here):
    shutil.rmtree(here / "run_core")
    with pytest.raises(table.TableError, match="no table"):
        lines(here)


def test_missing_pending_list_fails(here):
    (here / "pending").unlink()
    with pytest.raises(table.TableError, match="no pending list"):
        lines(here)


@pytest.mark.parametrize("old, new, error", [
    ("| 1450 | ns |", "| 1450 ns |", "has 7 cells"),
    ("worst split-tail imbalance", "worst split tail imbalance", "in no \\[\\[spec\\]\\]"),
    ("| Worst |", "| Best |", "not a signoff table"),
])
def test_garbled_table_fails(here, old, new, error):
    path = here / "run" / "spec" / "table.md"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(table.TableError, match=error):
        lines(here)


def test_spec_with_no_figure_line_fails(here):
    path = here / "run" / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "overshoot" not in line) + "\n")
    with pytest.raises(table.TableError, match="no figure line for overshoot_40"):
        lines(here)


def test_command_exits_non_zero_on_a_bad_run(here, capsys):
    assert table.main(["pending", "mini.toml", "no_run"]) == 1
    assert "no table" in capsys.readouterr().err


def test_schematic_only_where_the_deck_includes_a_drawn_cells_schematic(here):
    (here / "schematics.inc").write_text("* now includes no schematic of the core\n")
    assert lines(here)["tail_ratio"].endswith("| 1.308 % | ss | met | schematic, core extracted |")


def test_missing_deck_fails(here):
    (here / "tiamp_dc.sp").unlink()
    with pytest.raises(table.TableError, match="no such deck"):
        lines(here)


def test_rows_and_views_from_a_list_of_included_files(here):
    before = lines(here)
    text = (here / "mini.toml").read_text()
    first_view = text.index("[[cell]]")
    first_spec = text.index("[[spec]]")
    first_bench = text.index("[[bench]]")
    (here / "views.toml").write_text(text[first_view:first_spec] + text[first_bench:])
    (here / "mini.toml").write_text('include = ["mini.limits.toml", "views.toml"]\n\n' + text[first_spec:first_bench])
    assert lines(here) == before


def test_missing_file_in_an_include_list_fails(here):
    text = (here / "mini.toml").read_text()
    (here / "mini.toml").write_text(text.replace('include = "mini.limits.toml"', 'include = ["mini.limits.toml", "views.toml"]'))
    with pytest.raises(table.TableError, match="views.toml is missing"):
        lines(here)
