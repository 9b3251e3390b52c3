import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import bursts, delay, loop, noise, offset, pattern, prbs, reset, startup, supply, waveform
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# waveform reader

def test_reader_takes_real_ngspice_output(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "rc_network.sp")], cwd=tmp_path, check=True, capture_output=True)
    ac = waveform.read(tmp_path / "ac.txt")
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    index = np.argmin(np.abs(ac["frequency"].real - corner))
    assert abs(ac["v(b)"][index]) == pytest.approx(1 / math.sqrt(2), rel=0.05)
    assert np.angle(ac["v(b)"][index], deg=True) == pytest.approx(-45, abs=3)
    tran = waveform.read(tmp_path / "tran.txt")
    assert tran["v(a)"].max() == pytest.approx(1.0)
    assert tran["v(b)"][-1] == pytest.approx(19.5e-9 / 1e-6, rel=0.03)


def test_reader_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("time v(a)\n\n")
    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "short.txt")
    (tmp_path / "word.txt").write_text("time v(a)\n0 1\n1 nope\n2 3\n")
    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "word.txt")
    (tmp_path / "ragged.txt").write_text("time v(a)\n0 1\n1 2 3\n2 3\n")
    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "ragged.txt")
    (tmp_path / "nan.txt").write_text("time v(a)\n0 1\n1 nan\n2 3\n")
    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "nan.txt")


def test_mean_and_crossings():
    time = np.linspace(0, 1, 101)
    ramp = time.copy()
    assert waveform.mean(time, ramp, 0.2, 0.6) == pytest.approx(0.4)
    assert waveform.crossings(time, ramp, 0.25, "rise") == pytest.approx([0.25])
    assert len(waveform.crossings(time, ramp, 0.25, "fall")) == 0
    assert waveform.crossings(time, 1 - ramp, 0.25, "fall") == pytest.approx([0.75])
    with pytest.raises(MeasureError):
        waveform.mean(time, ramp, 0.5, 1.5)


def test_last_outside_band():
    time = np.linspace(0, 10, 1001)
    settling = np.exp(-time)
    assert waveform.last_outside(time, settling, 0.0, 0.05, 0.0) == pytest.approx(math.log(20), abs=0.01)
    assert waveform.last_outside(time, settling, 0.0, 0.05, 5.0) == 5.0


# stimuli

def test_prbs7_is_the_maximal_sequence_from_all_ones():
    bits = pattern.prbs7(254)
    assert bits[:7] == [1] * 7
    assert bits[127:254] == bits[:127]
    assert sum(bits[:127]) == 64
    runs = "".join(map(str, bits[:127] + bits[:6]))
    assert "1" * 7 in runs and "1" * 8 not in runs
    assert "0" * 6 in runs and "0" * 7 not in runs
    assert "".join(map(str, bits[:24])) == "111111100000010000011000"


def test_polarity_complements_the_pattern():
    assert pattern.bits_for(-1, 20) == [1 - bit for bit in pattern.prbs7(20)]
    with pytest.raises(ValueError):
        pattern.bits_for(0, 20)


def test_pwl_rests_on_the_opposite_level_and_keeps_time_rising():
    points = pattern.pwl_points([1, 1, 0, 1], 20e-9, "H", "L")
    assert points[0] == (0.0, "L") and points[1] == (20e-9, "L")
    assert points[2] == pytest.approx((21e-9, "H")) or points[2][1] == "H"
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[-1] == pytest.approx((52e-9, "H")) or points[-1][1] == "H"
    levels = [level for _, level in points]
    assert levels.count("L") == 4


# prbs figures

def synthetic_prbs(swing=0.04, polarity=1, delay_s=2e-9, thr_shift=0.0, trip=0.0, flip=None, settle=100e-9):
    time = np.arange(0, 1470e-9, 0.2e-9)
    bits = pattern.bits_for(polarity, prbs.BITS)
    index = np.clip(((time - pattern.START - delay_s) // pattern.BIT).astype(int), -1, len(bits) - 1)
    logic = np.where(index >= 0, np.array(bits)[np.maximum(index, 0)], 0)
    if flip is not None:
        logic[(index == flip)] ^= 1
    out = VDD * logic
    thr = 0.9 + thr_shift + 0.02 * np.exp(-(time - pattern.START).clip(0) / settle * 5)
    vpk = 0.9 + swing / 2 + np.zeros_like(time)
    vbt = 0.9 - swing / 2 + np.zeros_like(time)
    trip_in = np.interp(time, [0, 100e-9, 700e-9, 1300e-9, 1470e-9], [0.885, 0.885, 0.915, 0.885, 0.885])
    trip_thr = 0.9 + np.zeros_like(time)
    trip_out = np.where(((time < 1000e-9) & (trip_in > 0.9 + trip)) | ((time >= 1000e-9) & (trip_in > 0.9 + trip)), VDD, 0.0)
    idd = 1.2e-3 + np.zeros_like(time)
    return {"time": time, "out": out, "thr": thr, "vpk": vpk, "vbt": vbt, "idd": idd,
            "trip_in": trip_in, "trip_thr": trip_thr, "trip_out": trip_out}


def test_clean_prbs_gives_no_errors_and_known_figures():
    figures = prbs.figures(synthetic_prbs(), VDD, 0.04, 1)
    assert figures["bit_errors"] == 0
    assert figures["thr_err_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["idd_ma"] == pytest.approx(1.2)
    assert figures["acq_ns"] == pytest.approx(100 * math.log(10) / 5, rel=0.05)


def test_threshold_ripple_after_acquisition():
    waves = synthetic_prbs()
    time = waves["time"]
    waves["thr"] = waves["thr"] + 0.003 * np.where((time > 900e-9) & (time < 905e-9), 1.0, 0.0)
    figures = prbs.figures(waves, VDD, 0.04, 1)
    assert figures["thr_ripple_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["acq_ns"] == pytest.approx(905 - 20, abs=0.5)
    waves["thr"] = waves["thr"] - 0.005 * np.where((time > 1000e-9) & (time < 1001e-9), 1.0, 0.0)
    assert prbs.figures(waves, VDD, 0.04, 1)["thr_ripple_mv"] == pytest.approx(5.0, abs=0.05)


def test_each_hold_has_its_own_ripple():
    waves = synthetic_prbs()
    time = waves["time"]
    waves["vpk"] = waves["vpk"] - 0.0008 * np.where((time > 900e-9) & (time < 950e-9), 1.0, 0.0)
    waves["vbt"] = waves["vbt"] + 0.0015 * np.where((time > 1000e-9) & (time < 1010e-9), 1.0, 0.0)
    figures = prbs.figures(waves, VDD, 0.04, 1)
    assert figures["vpk_ripple_mv"] == pytest.approx(0.8, abs=0.05)
    assert figures["vbt_ripple_mv"] == pytest.approx(1.5, abs=0.05)


def test_wrong_polarity_and_late_output_are_caught():
    waves = synthetic_prbs(polarity=1)
    assert prbs.figures(waves, VDD, 0.04, -1)["bit_errors"] > 50
    late = synthetic_prbs(delay_s=7e-9)
    assert prbs.figures(late, VDD, 0.04, 1)["bit_errors"] > 20


def test_one_wrong_bit_after_400_ns_counts_and_sets_acquisition():
    figures = prbs.figures(synthetic_prbs(flip=80), VDD, 0.04, 1)
    assert figures["bit_errors"] == 1
    assert figures["acq_ns"] == pytest.approx(81 * 8, abs=0.01)
    early = prbs.figures(synthetic_prbs(flip=10), VDD, 0.04, 1)
    assert early["bit_errors"] == 0
    assert early["acq_ns"] == pytest.approx(88, abs=0.01)


def test_threshold_error_adds_the_trip_offset_with_its_sign():
    cancelled = prbs.figures(synthetic_prbs(thr_shift=0.002, trip=-0.002), VDD, 0.04, 1)
    assert cancelled["thr_err_mv"] == pytest.approx(0.0, abs=0.1)
    added = prbs.figures(synthetic_prbs(thr_shift=0.002, trip=0.002), VDD, 0.04, 1)
    assert added["thr_err_mv"] == pytest.approx(4.0, abs=0.1)
    assert added["trip_mv"] == pytest.approx(2.0, abs=0.1)
    low = prbs.figures(synthetic_prbs(thr_shift=-0.003), VDD, 0.04, 1)
    assert low["thr_err_mv"] == pytest.approx(3.0, abs=0.1)
    assert low["thr_shift_mv"] == pytest.approx(-3.0, abs=0.1)


def test_trip_comparator_must_switch_once_each_way():
    time = np.linspace(0, 1e-6, 1001)
    stimulus = np.interp(time, [0, 0.5e-6, 1e-6], [0.88, 0.92, 0.88])
    chatter = np.where((stimulus > 0.9) | ((time > 0.95e-6) & (time < 0.96e-6)), VDD, 0.0)
    with pytest.raises(MeasureError):
        prbs.trip_offset(time, stimulus, 0.9 + 0 * time, chatter, VDD)
    start_up = np.where((stimulus > 0.902) | (time < 0.1e-6), VDD, 0.0)
    assert prbs.trip_offset(time, stimulus, 0.9 + 0 * time, start_up, VDD) == pytest.approx(0.002, abs=1e-4)
    never = np.zeros_like(time)
    with pytest.raises(MeasureError):
        prbs.trip_offset(time, stimulus, 0.9 + 0 * time, never, VDD)


def attacking(time, start_level, final, end, bump, bump_at):
    """A hold that moves linearly from start_level to final by end, then carries a bump of bump volts."""
    hold = np.interp(time, [0, pattern.START, end], [0.0, start_level, final])
    return hold + bump * np.where((time > bump_at) & (time < bump_at + 10e-9), 1.0, 0.0)


def test_detector_errors_and_worse_overshoot_in_both_orders():
    waves = synthetic_prbs(swing=0.3)
    time = waves["time"]
    waves["vpk"] = attacking(time, 0.8, 1.051, 100e-9, 0.004, 150e-9)
    waves["vbt"] = attacking(time, 1.0, 0.75, 120e-9, -0.007, 200e-9)
    figures = prbs.figures(waves, VDD, 0.3, 1)
    assert figures["ovs_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["vpk_err_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["vpk_shift_mv"] == pytest.approx(1.0, abs=0.05)
    waves["vpk"] = attacking(time, 0.8, 1.05, 100e-9, 0.009, 150e-9)
    waves["vbt"] = attacking(time, 1.0, 0.7495, 120e-9, -0.002, 200e-9)
    figures = prbs.figures(waves, VDD, 0.3, 1)
    assert figures["ovs_mv"] == pytest.approx(9.0, abs=0.05)
    assert figures["vbt_shift_mv"] == pytest.approx(-0.5, abs=0.05)
    assert figures["vbt_err_mv"] == pytest.approx(0.5, abs=0.05)


def test_overshoot_ignores_the_hold_before_its_attack_ends():
    time = np.arange(0, 500e-9, 0.2e-9)
    bottom = attacking(time, 1.0, 0.88, 150e-9, 0.0, 0.0)
    assert prbs.overshoot(time, bottom, 0.88, pattern.START, 420e-9, -1) == pytest.approx(0.0, abs=1e-4)
    bottom = attacking(time, 1.0, 0.88, 150e-9, -0.003, 300e-9)
    assert prbs.overshoot(time, bottom, 0.88, pattern.START, 420e-9, -1) == pytest.approx(3e-3, abs=1e-5)
    assert prbs.overshoot(time, -bottom, -0.88, pattern.START, 420e-9, 1) == pytest.approx(3e-3, abs=1e-5)


def test_prbs_post_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VDD", "1.8"), ("SWING", "0.04"), ("POLARITY", "1")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(MeasureError):
        prbs.main()
    write(tmp_path / "prbs.txt", ["time", "out"], [[0, 0], [1e-9, 0], [2e-9, 0]])
    with pytest.raises(MeasureError):
        prbs.main()


def test_short_run_is_refused():
    waves = {name: values[:2000] for name, values in synthetic_prbs().items()}
    with pytest.raises(MeasureError):
        prbs.figures(waves, VDD, 0.04, 1)


# offset

def triangle_run(rise_level, fall_level, lag=0.0):
    begin = offset.turn()
    time = np.arange(0, begin + 2 * offset.SETTLE + 2 * offset.RAMP, 0.1e-9)
    corners = offset.points()
    values = {"{vone}": 0.92, "{vzero}": 0.88, "{vlow}": 0.88, "{vhigh}": 0.92}
    stimulus = np.interp(time, [t for t, _ in corners], [values[level] for _, level in corners])
    rising = np.gradient(stimulus) > 0
    out = np.zeros_like(time)
    state = 0
    for index in range(len(time)):
        if time[index] > begin + offset.SETTLE / 2:
            if state == 0 and rising[index] and stimulus[index] > rise_level:
                state = 1
            elif state == 1 and not rising[index] and stimulus[index] < fall_level:
                state = 0
        out[index] = state * VDD
    return time, stimulus, out


def test_slice_level_is_the_mean_of_both_crossings():
    time, stimulus, out = triangle_run(0.904, 0.900)
    assert offset.slice_level(time, stimulus, out, VDD) == pytest.approx(0.902, abs=1e-4)
    time, stimulus, out = triangle_run(0.897, 0.895)
    assert offset.slice_level(time, stimulus, out, VDD) == pytest.approx(0.896, abs=1e-4)


def test_slice_level_needs_one_crossing_each_way():
    time, stimulus, out = triangle_run(0.95, 0.94)
    with pytest.raises(MeasureError):
        offset.slice_level(time, stimulus, out, VDD)


def test_slice_level_outside_the_eye_is_told_apart():
    time, stimulus, out = triangle_run(0.95, 0.94)
    with pytest.raises(offset.OutsideEye):
        offset.slice_level(time, stimulus, out, VDD)
    time, stimulus, out = triangle_run(0.904, 0.85)
    with pytest.raises(MeasureError) as error:
        offset.slice_level(time, stimulus, out, VDD)
    assert not isinstance(error.value, offset.OutsideEye)


def offset_waves(flip_at=None, rise_level=0.904, fall_level=0.900):
    time, stimulus, out = triangle_run(rise_level, fall_level)
    bits = pattern.prbs7(offset.ACQUIRE_BITS)
    for index, bit in enumerate(bits):
        inside = (time >= pattern.START + index * pattern.BIT) & (time < pattern.START + (index + 1) * pattern.BIT)
        out[inside] = VDD * (bit if index != flip_at else 1 - bit)
    constant = np.ones_like(time)
    return {"time": time, "in": stimulus, "out": out, "thr": 0.9005 * constant,
            "vpk": 0.923 * constant, "vbt": 0.881 * constant}


def test_offset_splits_into_holds_tiamp_and_comparator():
    figures, outside = offset.figures(offset_waves(), VDD, 0.04)
    assert outside is None
    assert figures["slice_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["vpk_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vbt_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["tiamp_mv"] == pytest.approx(-1.5, abs=0.01)
    assert figures["comparator_mv"] == pytest.approx(1.5, abs=0.05)
    assert figures["bit_errors"] == 0


def test_offset_counts_bit_errors_after_the_window_only():
    late = int((offset.WINDOW + 5 * pattern.BIT) // pattern.BIT)
    assert offset.figures(offset_waves(flip_at=late), VDD, 0.04)[0]["bit_errors"] == 1
    assert offset.figures(offset_waves(flip_at=10), VDD, 0.04)[0]["bit_errors"] == 0


def test_offset_outside_the_eye_keeps_the_bit_errors_and_gives_no_level():
    late = int((offset.WINDOW + 5 * pattern.BIT) // pattern.BIT)
    figures, outside = offset.figures(offset_waves(flip_at=late, rise_level=0.95, fall_level=0.94), VDD, 0.04)
    assert "outside" in outside
    assert "slice_mv" not in figures and "comparator_mv" not in figures
    assert figures["bit_errors"] == 1
    assert figures["vpk_mv"] == pytest.approx(3.0, abs=0.01)


def test_offset_needs_the_holds():
    waves = offset_waves()
    del waves["vbt"]
    with pytest.raises(MeasureError):
        offset.figures(waves, VDD, 0.04)


# bursts

def test_second_burst_runs_a_whole_period_after_its_window():
    assert bursts.SECOND_BITS * pattern.BIT >= prbs.WINDOW + 127 * pattern.BIT


def test_second_burst_errors_and_acquisition():
    time = np.arange(0, 2100e-9, 0.2e-9)
    start = bursts.second_start()
    bits = pattern.prbs7(bursts.SECOND_BITS)
    index = ((time - start - 2e-9) // pattern.BIT).astype(int)
    logic = np.where((index >= 0) & (index < len(bits)), np.array(bits)[np.clip(index, 0, len(bits) - 1)], 0)
    thr = np.where(time < start + 150e-9, 0.95, 0.9)
    waves = {"time": time, "out": VDD * logic, "thr": thr}
    figures = bursts.figures(waves, VDD)
    assert figures["bit_errors"] == 0
    assert figures["acq_ns"] == pytest.approx(150, abs=0.5)
    logic[(index == 60)] ^= 1
    figures = bursts.figures({"time": time, "out": VDD * logic, "thr": thr}, VDD)
    assert figures["bit_errors"] == 1
    assert figures["acq_ns"] == pytest.approx(61 * 8, abs=0.01)


# startup

def startup_run(ready_at, release_ready_at, settle_at=20e-9, bad_bits=()):
    time = np.arange(0, startup.RELEASE + 500e-9, 0.5e-9)
    vdd = np.clip(time / startup.RAMP, 0, 1) * VDD
    ready = np.where((time > ready_at) & ~((time > startup.PULSE_AT) & (time < startup.RELEASE + release_ready_at)), VDD, 0.0)
    clr = VDD - ready
    bias = np.where(time < startup.RELEASE, 0.6 * np.clip(time / startup.RAMP, 0, 1), 0.6)
    bias = np.where((time > startup.PULSE_AT) & (time < startup.RELEASE), 0.0, bias)
    bias = np.where((time >= startup.RELEASE) & (time < startup.RELEASE + settle_at), 0.5, bias)
    bits = pattern.prbs7(startup.BITS)
    index = ((time - startup.RAMP - 2e-9) // pattern.BIT).astype(int)
    logic = np.where((index >= 0) & (index < len(bits)), np.array(bits)[np.clip(index, 0, len(bits) - 1)], 0)
    for bad in bad_bits:
        logic[index == bad] ^= 1
    return {"time": time, "vdd": vdd, "ready": ready, "clr": clr, "ib_ti": bias, "ib_cmp": bias, "out": VDD * logic}


def test_startup_takes_the_worse_event():
    figures = startup.figures(startup_run(6e-6, 40e-9), VDD)
    assert figures["release_start_ns"] == pytest.approx(40, abs=0.5)
    assert figures["ramp_start_ns"] == pytest.approx(-1e4 * 0.002 / 0.6, abs=1)
    assert figures["start_ns"] == pytest.approx(40, abs=0.5)
    assert figures["ready_vdd"] == pytest.approx(0.6 * VDD, abs=0.01)
    assert figures["clear_ns"] == pytest.approx(40, abs=0.5)
    assert figures["ramp_errors"] == 0
    slow = startup.figures(startup_run(6e-6, 10e-9, settle_at=70e-9), VDD)
    assert slow["start_ns"] == pytest.approx(70, abs=0.5)


def test_startup_counts_bits_after_the_ramp_and_after_the_reset():
    figures = startup.figures(startup_run(6e-6, 40e-9, bad_bits=(10, 60, 70, 110, 160, 190)), VDD)
    assert figures["ramp_errors"] == 2
    assert figures["reset_errors"] == 2
    clean = startup.figures(startup_run(6e-6, 40e-9, bad_bits=(99, 103, 152)), VDD)
    assert clean["ramp_errors"] == 1
    assert clean["reset_errors"] == 0


# loop gain

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) / 1 * (1 + s / second))


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 10, 2000)
    gain = two_pole(frequency, 1000, 1e4, 1e7)
    phase, unity = loop.margin(frequency, gain)
    exact = np.sqrt((np.sqrt((1e4 * 1e7) ** 2 * 4 * 1000 ** 2 + (1e4 ** 2 + 1e7 ** 2) ** 2) - 1e4 ** 2 - 1e7 ** 2) / 2)
    assert unity == pytest.approx(exact, rel=0.01)
    expected = 180 - np.degrees(np.arctan(exact / 1e4) + np.arctan(exact / 1e7))
    assert phase == pytest.approx(expected, abs=0.3)


def test_double_injection_recovers_the_loop_gain():
    frequency = np.logspace(3, 9, 400)
    s = 2j * np.pi * frequency
    true_gain = two_pole(frequency, 300, 1e5, 3e7)
    for input_impedance, output_impedance in ((1e6 / (1 + s * 1e6 * 1e-13), 1e3), (2e3, 5e4 / (1 + s * 5e4 * 1e-12))):
        amplifier = true_gain * (input_impedance + output_impedance) / input_impedance
        p = 1 / (1 + amplifier + output_impedance / input_impedance)
        q = p - 1
        into_input = output_impedance / (output_impedance + (1 + amplifier) * input_impedance)
        gain = loop.loop_gain(p, q, -into_input)
        assert np.allclose(gain, true_gain, rtol=1e-6)


def test_double_injection_matches_an_ideal_break_in_ngspice(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "transconductor_loop.sp")], cwd=tmp_path, check=True, capture_output=True)
    phase, unity = loop.from_files(tmp_path / "loop_v.txt", tmp_path / "loop_i.txt")
    reference = waveform.read(tmp_path / "reference.txt")
    expected = loop.margin(reference["frequency"].real, -reference["q"])
    assert phase == pytest.approx(expected[0], abs=0.2)
    assert unity == pytest.approx(expected[1], rel=0.01)
    assert 0 < phase < 180


def test_margin_refuses_what_it_cannot_decide():
    frequency = np.logspace(1, 9, 100)
    with pytest.raises(MeasureError):
        loop.margin(frequency, two_pole(frequency, 0.5, 1e4, 1e7))
    with pytest.raises(MeasureError):
        loop.margin(frequency, two_pole(frequency, 1e9, 1e-3, 1e12) * 0 + 10)
    with pytest.raises(MeasureError):
        loop.margin(frequency, -two_pole(frequency, 100, 1e4, 1e7))


def test_worst_case_in_both_orders():
    assert loop.worst({"a": (60, 1e6), "b": (40, 2e6)})[0] == "b"
    assert loop.worst({"b": (40, 2e6), "a": (60, 1e6)})[0] == "b"
    with pytest.raises(MeasureError):
        loop.worst({})


# noise

def test_white_noise_through_one_pole():
    frequency = np.logspace(3, np.log10(500e6), 4000)
    pole = 50e6
    density = 10e-9
    gain = 20
    output = gain * density / np.sqrt(1 + (frequency / pole) ** 2)
    input_density = output / (gain / np.sqrt(1 + (frequency / pole) ** 2))
    expected = density * np.sqrt(pole * (np.arctan(500e6 / pole) - np.arctan(1e3 / pole)))
    assert noise.input_referred(frequency, output, input_density) == pytest.approx(expected, rel=0.01)
    assert noise.input_referred(frequency, 2 * output, input_density) == pytest.approx(expected, rel=0.01)
    assert noise.input_referred(frequency, 2 * output, 2 * input_density) == pytest.approx(2 * expected, rel=0.01)


def test_noise_refuses_bad_grids():
    with pytest.raises(MeasureError):
        noise.input_referred(np.array([2.0, 1.0]), np.ones(2), np.ones(2))
    with pytest.raises(MeasureError):
        noise.input_referred(np.array([1.0, 2.0]), np.zeros(2), np.ones(2))


# delay

def step_run(rise_delay, fall_delay, trip=0.9):
    time = np.arange(0, 140e-9, 0.01e-9)
    stimulus = np.interp(time, [0, 20e-9, 21e-9, 60e-9, 61e-9, 100e-9, 101e-9, 140e-9],
                         [trip - 0.03, trip - 0.03, trip + 0.01, trip + 0.01, trip + 0.03, trip + 0.03, trip - 0.01, trip - 0.01])
    out = np.where((time > 20.75e-9 + rise_delay) & (time < 100.75e-9 + fall_delay), VDD, 0.0)
    return time, stimulus, out


def test_delay_takes_the_worse_edge_in_both_orders():
    time, stimulus, out = step_run(1.2e-9, 1.9e-9)
    figures = delay.figures(time, stimulus, out, 0.9, VDD)
    assert figures["tpd_rise_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["tpd_fall_ns"] == pytest.approx(1.9, abs=0.02)
    assert figures["tpd_ns"] == pytest.approx(1.9, abs=0.02)
    time, stimulus, out = step_run(2.1e-9, 0.8e-9)
    assert delay.figures(time, stimulus, out, 0.9, VDD)["tpd_ns"] == pytest.approx(2.1, abs=0.02)


def test_trip_point_from_a_sweep():
    sweep = np.linspace(0.86, 0.94, 1601)
    out = VDD / (1 + np.exp(-(sweep - 0.9031) / 0.0002))
    assert delay.trip_point(sweep, out, VDD) == pytest.approx(0.9031, abs=1e-5)
    with pytest.raises(MeasureError):
        delay.trip_point(sweep, np.zeros_like(sweep), VDD)


def test_delay_fails_when_the_output_never_switches():
    time, stimulus, _ = step_run(1e-9, 1e-9)
    with pytest.raises(MeasureError):
        delay.figures(time, stimulus, np.zeros_like(time), 0.9, VDD)


# power-down current

def test_power_down_current_is_the_worse_case_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 1e-6, 101)
    for common, zero in ((1e-6, 3e-6), (4e-6, 2e-6)):
        write(tmp_path / "pd_common.txt", ["time", "idd"], np.column_stack([time, common + 0 * time]))
        write(tmp_path / "pd_zero.txt", ["time", "idd"], np.column_stack([time, zero + 0 * time]))
        supply.main()
        assert f"idd_ua = {1e6 * max(common, zero):.6g}" in capsys.readouterr().out
    (tmp_path / "pd_zero.txt").unlink()
    with pytest.raises(MeasureError):
        supply.main()


# supply current with RST held

def test_reset_current_is_the_worse_case_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 1e-6, 101)
    names = ["time", "idd", "iin", "vpk", "vbt"]
    for common, zero in ((1.5e-3, 1.7e-3), (1.9e-3, 1.6e-3)):
        for name, supply_current, input_current in (("common", common, 2e-6), ("zero", zero, -80e-6)):
            rows = np.column_stack([time, supply_current + 0 * time, input_current + 0 * time, 0.79 + 0 * time, 1.01 + 0 * time])
            write(tmp_path / f"reset_{name}.txt", names, rows)
        reset.main()
        out = capsys.readouterr().out
        assert f"idd_ma = {1e3 * max(common, zero):.6g}" in out
        assert "in_ua = 80" in out
        assert "in_zero_ua = -80" in out


def test_reset_current_ignores_the_kick_before_the_held_window():
    time = np.linspace(0, 1e-6, 1001)
    supply_current = np.where(time < reset.HELD_FROM, 5e-3, 1e-3)
    waves = {"time": time, "idd": supply_current, "iin": 0 * time, "vpk": 0 * time, "vbt": 0 * time}
    assert reset.held(waves)["idd"] == pytest.approx(1e-3, rel=1e-2)


def test_reset_current_needs_both_cases(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / "reset_common.txt", ["time", "idd", "iin", "vpk", "vbt"], np.column_stack([time] + [0 * time] * 4))
    with pytest.raises(MeasureError):
        reset.main()
    with pytest.raises(MeasureError):
        reset.figures({"common": {"idd": 1, "iin": 0, "vpk": 0, "vbt": 0}})


# plot

def test_plot_writes_a_png_and_refuses_a_missing_run(tmp_path):
    from measure import plot
    waves = synthetic_prbs()
    names = ["time", "in", "out", "thr", "vpk", "vbt"]
    waves["in"] = waves["thr"]
    write(tmp_path / "prbs.txt", names, np.column_stack([waves[name] for name in names]))
    plot.plot([tmp_path / "prbs.txt"], tmp_path / "prbs.png")
    assert (tmp_path / "prbs.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(MeasureError):
        plot.plot([tmp_path / "absent.txt"], tmp_path / "other.png")


# tiamp tails

def test_tail_imbalance_takes_the_worst_ratio_in_both_orders():
    from measure import tiamp
    assert tiamp.imbalance(20.2e-6, 20e-6, 20e-6, 20e-6) == pytest.approx(1.0, abs=0.01)
    assert tiamp.imbalance(20e-6, 20e-6, 20e-6, 20.4e-6) == pytest.approx(100 * (1 - 20 / 20.4), abs=0.01)
    assert tiamp.imbalance(20.4e-6, 20.4e-6, 20e-6, 20e-6) == pytest.approx(2.0, abs=0.01)
    with pytest.raises(MeasureError):
        tiamp.imbalance(20e-6, 0.0, 20e-6, 20e-6)


def test_tiamp_figures_sign_of_the_threshold_error(tmp_path):
    from measure import tiamp
    names = ["thr", "peak", "bottom", "tail_a1", "tail_a2", "tail_b1", "tail_b2"]
    write(tmp_path / "tiamp_dc.txt", names, [[0.9027, 1.045, 0.756, 2e-5, 2e-5, 2e-5, 2e-5]])
    figures = tiamp.figures(waveform.read(tmp_path / "tiamp_dc.txt"))
    assert figures["thr_err_mv"] == pytest.approx(2.2, abs=1e-6)
    write(tmp_path / "tiamp_dc.txt", names, [[0.8980, 1.045, 0.756, 2e-5, 2e-5, 2e-5, 2e-5]])
    assert tiamp.figures(waveform.read(tmp_path / "tiamp_dc.txt"))["thr_err_mv"] == pytest.approx(-2.5, abs=1e-6)
    assert figures["tail_ratio_pct"] == pytest.approx(0.0)
