import pytest

from crossings import table

PRBS = "thr_err_mv={thr}, acq_ns={acq}, thr_ripple_mv=2.5, vpk_err_mv={vpk}, vbt_err_mv=1.0, ovs_mv=1.5, bit_errors=0"
OTHERS = """delay ss temp=85.0 vdd=1.62: level=0.9, tpd_ns=2.0873, tpd_rise_ns=1.9866, tpd_fall_ns=2.0873
tiamp_loop ss temp=85.0 vdd=1.62: pm_deg=65.3, ugf_mhz=11.9
det_loop ss temp=85.0 vdd=1.62: tail_vsd_v=0.29, pm_peak_deg=72.2, ugf_peak_mhz=15.7, pm_bottom_deg=48.8, ugf_bottom_mhz=18.2
startup ss temp=85.0 vdd=1.62: start_ns=97.05, clear_ns=89.6
tiamp_dc ss temp=85.0 vdd=1.62: tail_ratio_pct=0.92, thr_err_mv=-0.7
reset ss temp=85.0 vdd=1.62: idd_ma=1.30, vbt_clear_v=0.911
row slice, met on the schematic: 0 (at most 0) at ss
Not a sign-off.
"""


def log(first, second):
    lines = [f"prbs ss polarity=1 swing=0.04 temp=85.0 vdd=1.62: " + PRBS.format(**first),
             f"prbs ss polarity=-1 swing=0.04 temp=85.0 vdd=1.62: " + PRBS.format(**second),
             f"prbs ss polarity=1 swing=0.3 temp=85.0 vdd=1.62: " + PRBS.format(thr=1, acq=250, vpk=3),
             f"prbs ss polarity=-1 swing=0.3 temp=85.0 vdd=1.62: " + PRBS.format(thr=1, acq=260, vpk=3)]
    return "\n".join(lines) + "\n" + OTHERS


def write(directory, text):
    (directory / "ss-1.62-85.log").write_text(text)


def prbs_row(directory, swing):
    rows = table.rows(directory, "run")
    return next(row for row in rows if row[1] == f"prbs, {swing} mV")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_unequal_runs_in_both_orders(tmp_path, order):
    runs = [dict(thr=0.5, acq=1450, vpk=-7.1), dict(thr=-2.4, acq=300, vpk=2.0)]
    write(tmp_path, log(*(runs if order == 0 else runs[::-1])))
    row = prbs_row(tmp_path, 40)
    assert "acquisition 1450 ns" in row[3]
    assert "THR error -2.4 mV" in row[3]
    assert "VPK error -7.1 mV" in row[3]
    assert row[2] == "ss, 1.62 V, 85 C"


def test_swings_are_kept_apart(tmp_path):
    write(tmp_path, log(dict(thr=0.5, acq=1450, vpk=1), dict(thr=0.5, acq=1300, vpk=1)))
    assert "acquisition 260 ns" in prbs_row(tmp_path, 300)[3]


def test_smallest_margin_is_shown(tmp_path):
    write(tmp_path, log(dict(thr=0.5, acq=1450, vpk=1), dict(thr=0.5, acq=1300, vpk=1)))
    row = next(row for row in table.rows(tmp_path, "run") if row[1] == "det_loop")
    assert "bottom 48.8 deg" in row[3] and "peak 72.2 deg" in row[3]


def test_missing_logs_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.rows(tmp_path, "run")


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, log(dict(thr="x1", acq=1450, vpk=1), dict(thr=0.5, acq=1300, vpk=1)))
    with pytest.raises(table.TableError):
        table.rows(tmp_path, "run")


def test_missing_bench_fails(tmp_path):
    text = "\n".join(line for line in log(dict(thr=0.5, acq=1, vpk=1), dict(thr=0.5, acq=1, vpk=1)).splitlines()
                     if not line.startswith("delay"))
    write(tmp_path, text)
    with pytest.raises(table.TableError):
        table.rows(tmp_path, "run")
