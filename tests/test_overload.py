import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "overload"
sys.path.insert(0, str(ROOT / "benches"))

import gen_prbs7  # noqa: E402
import mode_settle  # noqa: E402
from gen_prbs7 import prbs7  # noqa: E402
from model import dynamic_range, mode_sweep  # noqa: E402
from model.eye import eye_height, pulse_width_distortion  # noqa: E402

BIT = 800e-12
START = 2e-9
PERIOD = 127 * BIT


def stretched(bits, amplitude, stretch, edge=100e-12, delay=0.0, points=40):
    """NRZ at +-amplitude whose ones are stretch bit times wider, with linear edges.

    Each edge crosses zero half the stretch early for a rise and late for a fall. Three bits of
    the last level follow the stream, because the eye search samples up to two bits late.
    """
    bits = list(bits)
    level = amplitude if bits[0] else -amplitude
    corners = [(START + delay - BIT, level)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        shift = -stretch * BIT / 2 if bits[index] else stretch * BIT / 2
        middle = START + delay + index * BIT + shift
        new = amplitude if bits[index] else -amplitude
        corners += [(middle - edge / 2, level), (middle + edge / 2, new)]
        level = new
    end = START + delay + (len(bits) + 3) * BIT
    corners.append((end, level))
    time = np.arange(START - BIT, end, BIT / points)
    knots, values = zip(*corners)
    return time, np.interp(time, knots, values)


def close_isolated_ones(time, value, bits):
    """The waveform with every isolated one held below the decision level."""
    value = value.copy()
    for index in range(1, len(bits) - 1):
        if bits[index - 1:index + 2] == [0, 1, 0]:
            near = np.abs(time - (START + (index + 0.5) * BIT)) < 1.1 * BIT
            value[near] = np.minimum(value[near], -0.02)
    return value


def distortion(time, value, bits, skip=10):
    _, phase = eye_height(time, value, bits, BIT, START, skip_bits=skip, threshold=0.0)
    return pulse_width_distortion(time, value, bits, BIT, START, skip, phase)


# PULSE WIDTH
def test_clean_stream_has_no_distortion():
    bits = prbs7(127) * 2
    time, value = stretched(bits, 0.1, 0.0)
    mean, widths = distortion(time, value, bits)
    assert mean == pytest.approx(0.0, abs=1e-6)
    assert len(widths) == 15 + 16    # the isolated ones after bit 10 of two repeats


@pytest.mark.parametrize("stretch", [0.25, -0.15])
def test_stretched_ones_read_their_stretch(stretch):
    bits = prbs7(127) * 2
    time, value = stretched(bits, 0.1, stretch, delay=300e-12)
    mean, widths = distortion(time, value, bits)
    assert mean == pytest.approx(stretch, abs=1e-6)
    assert np.ptp(widths) < 1e-6


def test_one_that_never_crosses_fails():
    bits = prbs7(127) * 2
    time, value = stretched(bits, 0.1, 0.0)
    value = close_isolated_ones(time, value, bits)
    with pytest.raises(ValueError, match="never crosses"):
        pulse_width_distortion(time, value, bits, BIT, START, 10, BIT / 2)


def test_one_merged_with_its_neighbours_fails():
    bits = prbs7(127) * 2
    time, value = stretched(bits, 0.1, 0.0)
    value = value + 0.15     # every zero sits above the decision level
    with pytest.raises(ValueError, match="no crossing"):
        pulse_width_distortion(time, value, bits, BIT, START, 10, BIT / 2)


def test_waveform_short_of_the_last_one_fails():
    bits = prbs7(127) * 2
    time, value = stretched(bits, 0.1, 0.0)
    keep = time < START + 200 * BIT
    with pytest.raises(ValueError, match="does not cover"):
        pulse_width_distortion(time[keep], value[keep], bits, BIT, START, 10, BIT / 2)


def test_nan_in_the_waveform_fails():
    bits = prbs7(127) * 2
    time, value = stretched(bits, 0.1, 0.0)
    value[500] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        pulse_width_distortion(time, value, bits, BIT, START, 10, BIT / 2)


# EYE SCRIPT
def run_eye(folder, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "prbs_eye.py"), *arguments],
                          cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def write_wave(path, time, value):
    np.savetxt(path, np.column_stack((time, value)), fmt="%.10e")


def bench_wave(stretch, amplitude=0.05, bits=143, closed=False):
    pattern = prbs7(bits)
    time, value = stretched(pattern, amplitude, stretch)
    if closed:
        value = close_isolated_ones(time, value, pattern)
    # the bench's pattern starts at LEAD, not at the test's START
    return time - START + gen_prbs7.LEAD, value


def test_eye_script_prints_the_distortion(tmp_path):
    write_wave(tmp_path / "overload_out.txt", *bench_wave(0.2))
    done = run_eye(tmp_path, "overload_out.txt", "--skip", "16", "--bits", "143", "--distortion")
    assert done.returncode == 0, done.stderr
    figures = dynamic_range.read_figures(done.stdout)
    assert figures["eye_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["pwd_ui"] == pytest.approx(0.2, abs=1e-3)


def test_eye_script_without_distortion_prints_what_it_did(tmp_path):
    time, value = bench_wave(0.0, bits=381)
    write_wave(tmp_path / "prbs_out.txt", time, value)
    done = run_eye(tmp_path)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["eye_mv", "eye_phase_ps"]


def test_eye_script_fails_on_a_missing_crossing(tmp_path):
    write_wave(tmp_path / "overload_out.txt", *bench_wave(0.0, closed=True))
    done = run_eye(tmp_path, "overload_out.txt", "--skip", "16", "--bits", "143", "--distortion")
    assert done.returncode != 0
    assert "pwd_ui" not in done.stdout


@pytest.mark.parametrize("case", ["wave_garbled.txt", "wave_cut.txt"])
def test_eye_script_fails_on_a_bad_waveform(case):
    done = run_eye(CASES, case, "--distortion")
    assert done.returncode != 0
    assert "eye_mv" not in done.stdout


# PATTERN FILES
def test_current_include_is_what_the_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_prbs7.py"),
                    str(tmp_path / "current.inc")], check=True)
    assert (tmp_path / "current.inc").read_text() == \
        (ROOT / "benches" / "prbs7_current.inc").read_text()


def test_shape_include_is_what_the_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_prbs7.py"), "--shape",
                    str(tmp_path / "shape.inc")], check=True)
    assert (tmp_path / "shape.inc").read_text() == \
        (ROOT / "benches" / "prbs7_shape.inc").read_text()


def test_burst_include_is_what_the_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_prbs7.py"), "--burst",
                    str(tmp_path / "burst.inc")], check=True)
    assert (tmp_path / "burst.inc").read_text() == \
        (ROOT / "benches" / "prbs7_burst.inc").read_text()


def test_burst_stops_at_the_mean_after_its_periods():
    points = gen_prbs7.burst_points(2)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[0][1] == 0.5 and points[-1][1] == 0.5
    end = gen_prbs7.LEAD + 2 * gen_prbs7.PERIOD * gen_prbs7.BIT_TIME
    assert points[-1][0] == pytest.approx(end + gen_prbs7.EDGE)
    assert {value for _, value in points[1:-1]} <= {0.0, 0.5, 1.0}


def test_two_pattern_kinds_at_once_fail(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "gen_prbs7.py"), "--shape",
                           "--burst", str(tmp_path / "x.inc")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "x.inc").exists()


def test_shape_repeats_without_a_step():
    points, repeat = gen_prbs7.shape_points(prbs7(254))
    times = [time for time, _ in points]
    values = dict(points)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[0][1] == 0.5 and set(values.values()) == {0.0, 0.5, 1.0}
    assert repeat in values
    assert values[repeat] == points[-1][1]
    assert points[-1][0] == pytest.approx(repeat + PERIOD)


def test_shape_follows_the_current():
    scale = gen_prbs7.HIGH - gen_prbs7.LOW
    current = gen_prbs7.pwl_points(prbs7(254))
    shape, repeat = gen_prbs7.shape_points(prbs7(254))
    shape = [point for point in shape if point[0] < repeat + PERIOD]
    lookup = dict(shape)
    for time, value in current:
        assert lookup[time] * scale == pytest.approx(value - gen_prbs7.LOW)


def test_shape_needs_two_equal_periods():
    with pytest.raises(ValueError):
        gen_prbs7.shape_points(prbs7(127))


# MODE CHANGE
def mode_waveforms(offset_kick=0.03, tau=0.2e-6, out_kick=0.002, end=2.35e-6, switch=0.35e-6):
    step = 0.4e-9
    time = np.arange(0.15e-6, end, step)
    bits = np.array(prbs7(127))
    index = (np.floor((time - 0.2e-6) / BIT).astype(int)) % 127
    data = np.where(time >= 0.2e-6, np.where(bits[index] == 1, 1.0, -1.0), 0.0)
    after = np.where(time >= switch, np.exp(-(time - switch) / tau), 0.0)
    lg = np.where(time >= switch, 1.2, 0.0)
    pm = 0.6 + 0.02 * data + offset_kick * after / 2
    pd = 0.6 - offset_kick * after / 2
    vref = np.full_like(time, 0.602)
    outp = 0.45 + 0.01 * data + out_kick * after
    outn = np.full_like(time, 0.45)
    flat = np.full_like(time, 0.5)
    signals = dict(zip(mode_settle.SIGNALS, [lg, pm, pd, vref, outp, outn, flat, flat, flat]))
    return time, signals


def test_window_average_removes_the_pattern():
    time, signals = mode_waveforms(offset_kick=0.0, out_kick=0.0)
    end, average = mode_settle.window_average(time, signals["pm"] - signals["pd"], PERIOD)
    assert np.all(np.abs(average[end > 0.2e-6 + PERIOD] - 0.02 / 127) < 2e-4)


def test_settle_times_follow_the_decay():
    tau = 0.2e-6
    time, signals = mode_waveforms(tau=tau)
    figures, unsettled = mode_settle.measure(time, signals)
    assert unsettled == []
    # the mean over the trailing period lags the kick by about half a period
    expected = tau * np.log(0.03 / mode_settle.OFFSET_BAND) * 1e6
    assert figures["offset_settle_us"] == pytest.approx(expected, abs=PERIOD * 1e6)
    assert figures["drop_settle_us"] == 0.0
    assert figures["out_settle_us"] > figures["offset_settle_us"]
    assert figures["settle_us"] == max(figures["offset_settle_us"], figures["out_settle_us"])


def test_slow_loop_reads_unsettled():
    time, signals = mode_waveforms(tau=3e-6)
    figures, unsettled = mode_settle.measure(time, signals)
    assert "offset_settle_us" in unsettled
    assert figures["settle_us"] == mode_settle.UNSETTLED_US


def test_loop_settling_just_before_the_end_reads_unsettled():
    tau = 0.2e-6
    settle = 0.35e-6 + tau * np.log(0.03 / mode_settle.OFFSET_BAND)
    time, signals = mode_waveforms(tau=tau, end=settle + mode_settle.HOLD / 2)
    figures, unsettled = mode_settle.measure(time, signals)
    assert "offset_settle_us" in unsettled
    assert figures["settle_us"] == mode_settle.UNSETTLED_US


def test_output_that_ends_away_from_zero_reads_unsettled():
    time, signals = mode_waveforms()
    signals["outp"] = signals["outp"] + 0.001
    figures, unsettled = mode_settle.measure(time, signals)
    assert unsettled == ["out_settle_us"]


def test_run_without_an_lg_step_fails():
    time, signals = mode_waveforms()
    signals["lg"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="lg does not change"):
        mode_settle.measure(time, signals)


def test_step_too_early_for_the_mean_fails():
    time, signals = mode_waveforms(switch=0.2e-6)
    with pytest.raises(ValueError, match="one pattern period"):
        mode_settle.measure(time, signals)


def test_settle_script_writes_its_figures(tmp_path):
    time, signals = mode_waveforms()
    columns = []
    for name in mode_settle.SIGNALS:
        columns += [time, signals[name]]
    np.savetxt(tmp_path / "mode_out.txt", np.column_stack(columns), fmt="%.12e")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mode_settle.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dynamic_range.read_figures(done.stdout)
    assert 0 < figures["settle_us"] < 1


@pytest.mark.parametrize("case", ["mode_cut.txt", "mode_garbled.txt", "post_empty.log"])
def test_settle_script_fails_on_a_bad_file(tmp_path, case):
    (tmp_path / "mode_out.txt").write_text((CASES / case).read_text())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mode_settle.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_settle_script_fails_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mode_settle.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0


# DYNAMIC RANGE
def test_grid_spans_two_decades_at_six_to_a_decade():
    amplitudes = dynamic_range.grid()
    assert amplitudes[0] == 20e-6 and amplitudes[-1] == 2e-3 and len(amplitudes) == 13
    assert [dynamic_range.spice_value(value) for value in amplitudes[-3:]] == \
        ["928u", "1.36m", "2m"]


def test_grid_refuses_a_broken_span():
    with pytest.raises(dynamic_range.RangeError):
        dynamic_range.grid(20e-6, 2.5e-3, 6)
    with pytest.raises(dynamic_range.RangeError):
        dynamic_range.grid(2e-3, 20e-6, 6)


def test_rows_give_the_bounds_of_each_mode():
    limits = dynamic_range.row_limits(CASES / "rows.toml", "0")
    assert limits == {"eye_mv": (12, np.inf), "pwd_ui": (-0.1, 0.1)}
    assert dynamic_range.row_limits(CASES / "rows.toml", "1") == {"eye_mv": (15, np.inf)}


def test_configuration_without_overload_rows_fails():
    with pytest.raises(dynamic_range.RangeError):
        dynamic_range.row_limits(CASES / "rows_none.toml", "0")


def test_project_rows_bound_both_modes():
    for mode in dynamic_range.MODES:
        limits = dynamic_range.row_limits(ROOT / "signoff" / "sumrix.toml", mode)
        assert set(limits) == {"eye_mv", "pwd_ui", "op_fallback"}


@pytest.mark.parametrize("case, met", [("post_met.log", True), ("post_wide.log", False),
                                       ("post_closed.log", False), ("post_fallback.log", False),
                                       ("post_empty.log", False)])
def test_judge_reads_the_post_log(case, met):
    limits = {"eye_mv": (12, np.inf), "pwd_ui": (-0.1, 0.1), "op_fallback": (-np.inf, 0)}
    figures = dynamic_range.read_figures((CASES / case).read_text())
    assert dynamic_range.judge(figures, limits)[0] is met


def test_closed_eye_reads_no_distortion_rather_than_none():
    limits = {"eye_mv": (12, np.inf), "pwd_ui": (-0.1, 0.1)}
    figures = dynamic_range.read_figures((CASES / "post_closed.log").read_text())
    met, reasons = dynamic_range.judge(figures, limits)
    assert "no pwd_ui" in reasons and not met


def test_garbled_figure_fails():
    with pytest.raises(dynamic_range.RangeError, match="unparsed"):
        dynamic_range.read_figures((CASES / "post_garbled.log").read_text())


@pytest.mark.parametrize("lowest, largest", [(None, None), (0, 4), (2, 7), (0, 12), (4, 4), (3, 12)])
def test_search_finds_the_band_around_the_anchor(lowest, largest):
    amplitudes = dynamic_range.grid()
    anchor = 4
    tried = []

    def test(amplitude):
        tried.append(amplitude)
        return lowest is not None and amplitudes[lowest] <= amplitude <= amplitudes[largest]

    expected = None if lowest is None else (lowest, largest)
    assert dynamic_range.search(test, amplitudes, anchor) == expected
    assert len(tried) <= 10


def test_anchor_is_the_nearest_grid_point():
    amplitudes = dynamic_range.grid()
    assert amplitudes[dynamic_range.anchor_index(amplitudes, 100e-6)] == pytest.approx(92.8e-6)
    assert amplitudes[dynamic_range.anchor_index(amplitudes, 1e-3)] == pytest.approx(928e-6)


def test_sweep_takes_the_unbroken_run_around_the_anchor():
    amplitudes = [1, 2, 3, 4, 5]
    met = {1: False, 2: True, 3: True, 4: False, 5: True}
    points = {key: type("P", (), {"met": value}) for key, value in met.items()}
    assert dynamic_range.sweep_range(points, amplitudes, 2) == (1, 2)
    assert dynamic_range.sweep_range(points, amplitudes, 3) is None


def test_range_text_names_the_failing_neighbours():
    amplitudes = dynamic_range.grid()
    assert dynamic_range.range_text((2, 7), amplitudes) == "43.1 (fails at 29.4) to 294 (fails at 431)"
    assert dynamic_range.range_text((0, 12), amplitudes) == "20 to 2000 or more"
    assert dynamic_range.range_text(None, amplitudes) == "none"


def fake_runner(tmp_path, answers):
    limits = {mode: dynamic_range.row_limits(CASES / "rows.toml", "0")
              for mode in dynamic_range.MODES}

    def simulate(command):
        amplitude = command[command.index("--at") + 1].split("=")[1]
        return answers(amplitude), ""

    return dynamic_range.Runner(CASES / "rows.toml", tmp_path, limits, simulate), limits


def test_runner_runs_each_point_once(tmp_path):
    calls = []

    def answers(amplitude):
        calls.append(amplitude)
        return (CASES / "post_met.log").read_text()

    runner, _ = fake_runner(tmp_path, answers)
    first = runner("0", "tt", 100e-6)
    again = runner("0", "tt", 100e-6)
    assert first is again and first.met and calls == ["100u"]
    assert "--at" in first.command and "lg=0" in first.command


def test_runner_counts_a_garbled_run_as_not_met(tmp_path):
    runner, _ = fake_runner(tmp_path, lambda amplitude: (CASES / "post_garbled.log").read_text())
    point = runner("1", "ss_cold", 1e-3)
    assert not point.met and "unparsed" in point.note


def test_record_holds_every_run_and_the_curve(tmp_path):
    amplitudes = dynamic_range.grid()

    def answers(amplitude):
        value = float(amplitude[:-1]) * (1e-3 if amplitude.endswith("m") else 1e-6)
        return (CASES / ("post_met.log" if value < 250e-6 else "post_wide.log")).read_text()

    runner, limits = fake_runner(tmp_path, answers)
    for amplitude in amplitudes:
        runner("0", "tt", amplitude)
    found = dynamic_range.search(lambda amplitude: runner("0", "ff_hot", amplitude).met,
                                 amplitudes, 4)
    ranges = {("0", "tt"): dynamic_range.sweep_range(
        {amplitude: runner.points[("0", "tt", amplitude)] for amplitude in amplitudes},
        amplitudes, 4), ("0", "ff_hot"): found}
    doc, png = tmp_path / "range.rst", tmp_path / "range.png"
    dynamic_range.plot(png, runner.points, amplitudes, ["0"], limits)
    dynamic_range.write_doc(doc, png, ranges, runner.points, amplitudes, ["0"], ["tt", "ff_hot"],
                            limits, "2000-01-01 00:00", "2000-01-01 01:00", ["--modes", "0"])
    text = doc.read_text()
    assert "20 to 200 (fails at 294)" in text
    assert "2000-01-01 00:00" in text and "signoff sim signoff/sumrix.toml overload" in text
    assert "The low gain mode was not run." in text
    failing = sum(not point.met for point in runner.points.values())
    assert failing > 0 and text.count("not met: pwd_ui 0.2825") == failing
    assert png.read_bytes()[:4] == b"\x89PNG"


# MODE CHANGE SWEEP
def test_sweep_command_sets_both_levels_and_the_run_length():
    arguments = mode_sweep.command("ss_hot", ("1", "0"), "20u", "4u")
    assert arguments[:4] == ["signoff", "sim", "signoff/sumrix.toml", "mode_change"]
    for setting in ("ipp=20u", "lg0=1", "lg1=0", "tafter=4u"):
        assert setting in arguments


def test_sweep_record_marks_failed_and_slow_runs(tmp_path):
    met = dynamic_range.read_figures(
        "settle_us = 1.5\noffset_settle_us = 1.5\ndrop_settle_us = 0\nout_settle_us = 0.2\n"
        "out_final_mv = 0.01\nctlm_move_mv = -30\nctlt_move_mv = 1\nctlf_move_mv = 0.5\n")
    slow = dict(met, settle_us=1000.0)
    results = [(("tt", ("0", "1"), "20u", "2u"), (met, "")),
               (("tt", ("1", "0"), "20u", "2u"), (slow, "")),
               (("ss_cold", ("0", "1"), "20u", "2u"), ({}, "the run left 0 post logs"))]
    doc = tmp_path / "mode.rst"
    mode_sweep.write_doc(doc, results, "2000-01-01 00:00", "2000-01-01 01:00", [])
    text = doc.read_text()
    assert "high gain to low gain" in text and "low gain to high gain" in text
    rows = [line for line in text.splitlines() if line.startswith(("tt ", "ss_cold "))]
    assert rows[0].endswith(" met") and not rows[0].endswith("not met")
    assert rows[1].endswith("not met")
    assert rows[2].endswith("failed: the run left 0 post logs")
    assert "as ``python3 -m model.mode_sweep``, 3 runs" in text
