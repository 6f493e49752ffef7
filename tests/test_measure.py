import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from swaref.measure import box_tc_ppm, line_sensitivity_ppm_per_v, settling_time, step_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TEMPS = [5.0 * k for k in range(15)]
SUPPLIES = [1.4 + 0.05 * k for k in range(12)]


# Box TC

def test_box_tc_of_a_straight_line():
    values = [0.3 * (1 + 1e-4 * (t - 35)) for t in TEMPS]
    assert box_tc_ppm(TEMPS, values) == pytest.approx(100.0, rel=1e-9)


def test_box_tc_is_positive_for_a_falling_line():
    values = [0.3 * (1 - 1e-4 * (t - 35)) for t in TEMPS]
    assert box_tc_ppm(TEMPS, values) == pytest.approx(100.0, rel=1e-9)


def test_box_tc_of_a_bow_uses_the_mean():
    # (T - 35)^2 over the 15 points has a mean of 7000 / 15 and a peak of 1225
    values = [0.25 + 1e-6 * (t - 35) ** 2 for t in TEMPS]
    mean = 0.25 + 1e-6 * 7000 / 15
    assert box_tc_ppm(TEMPS, values) == pytest.approx(1225e-6 / (mean * 70) * 1e6, rel=1e-9)


def test_box_tc_divides_by_the_swept_span():
    temps = [5.0 * k for k in range(17)]
    values = [0.3 * (1 + 1e-4 * t) for t in temps]
    mean = 0.3 * (1 + 1e-4 * 40)
    assert box_tc_ppm(temps, values) == pytest.approx(0.3 * 1e-4 * 80 / (mean * 80) * 1e6, rel=1e-9)


@pytest.mark.parametrize("temps, values", [
    (TEMPS, [0.3] * 7 + [math.nan] + [0.3] * 7),
    (TEMPS, [0.3] * 14),
    ([0.0, 70.0], [0.3, 0.31]),
    (TEMPS[:-1], [0.3] * 14),
    (TEMPS[1:], [0.3] * 14),
    (TEMPS[:7] + [TEMPS[8], TEMPS[7]] + TEMPS[9:], [0.3] * 15),
    (TEMPS[:7] + TEMPS[8:], [0.3] * 14),
    (TEMPS, [0.0] * 15),
    ([], []),
])
def test_box_tc_refuses_a_bad_sweep(temps, values):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, values)


# Line sensitivity

def test_line_sensitivity_of_a_straight_line():
    values = [0.3 * (1 + 1e-3 * (v - 1.4)) for v in SUPPLIES]
    mean = 0.3 * (1 + 1e-3 * 0.275)
    assert line_sensitivity_ppm_per_v(SUPPLIES, values) == pytest.approx(
        0.3 * 1e-3 * 0.55 / (mean * 0.55) * 1e6, rel=1e-9)


@pytest.mark.parametrize("supplies, values", [
    (SUPPLIES[:11], [0.3] * 11),
    (SUPPLIES[1:] + [2.0], [0.3] * 12),
    ([1.4 + 0.04 * k for k in range(13)][:12], [0.3] * 12),
    (SUPPLIES[::-1], [0.3] * 12),
    (SUPPLIES, [0.3] * 11 + [math.inf]),
    (SUPPLIES, [0.3] * 13),
])
def test_line_sensitivity_refuses_a_bad_sweep(supplies, values):
    with pytest.raises(ValueError):
        line_sensitivity_ppm_per_v(supplies, values)


# Settling time

def test_settling_of_an_exponential():
    times = np.linspace(0, 20e-3, 20001)
    values = 0.3 * (1 - np.exp(-times / 1e-3))
    assert settling_time(times, values, 0.3) == pytest.approx(1e-3 * math.log(100), abs=1e-8)


def test_settling_takes_the_last_exit_from_the_band():
    # The trace enters the 1% band at 0.99 ms, leaves it, and is back for good at 4.7 ms
    times = [0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 10e-3]
    values = [0, 0.299, 0.31, 0.30, 0.29, 0.30, 0.30, 0.30]
    assert settling_time(times, values, 0.3) == pytest.approx(4.7e-3, rel=1e-9)
    # a 4% band (0.288 to 0.312) is entered on the first rise and never left
    assert settling_time(times, values, 0.3, tolerance=0.04) == pytest.approx(0.288 / 0.299 * 1e-3, rel=1e-9)


def test_settling_counts_from_start():
    times = [0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 10e-3]
    values = [0, 0.299, 0.31, 0.30, 0.29, 0.30, 0.30, 0.30]
    assert settling_time(times, values, 0.3, start=1.5e-3) == pytest.approx(3.2e-3, rel=1e-9)


def test_settling_of_a_negative_final_value():
    times = [0, 1e-3, 2e-3, 3e-3]
    values = [0, -0.2, -0.3, -0.3]
    # band edge -0.297 is crossed 0.97 of the way from 1 ms to 2 ms
    assert settling_time(times, values, -0.3) == pytest.approx(1.97e-3, rel=1e-9)


def test_settling_of_a_trace_without_its_first_row():
    times = [0, 1e-7, 1e-3, 2e-3, 3e-3]
    values = [0, 1e-6, 0.2, 0.3, 0.3]
    assert settling_time(times[1:], values[1:], 0.3) == pytest.approx(settling_time(times, values, 0.3))
    assert settling_time(times[1:], values[1:], 0.3) == pytest.approx(1.97e-3, rel=1e-9)


def test_settled_trace_gives_zero():
    assert settling_time([0, 1e-3, 2e-3], [0.3, 0.3005, 0.3], 0.3) == 0.0


@pytest.mark.parametrize("times, values, final, start", [
    ([0, 1e-3, 2e-3], [0, 0.2, 0.29], 0.3, 0.0),
    ([0], [0.3], 0.3, 0.0),
    ([0, 2e-3, 1e-3], [0, 0.3, 0.3], 0.3, 0.0),
    ([0, 1e-3, 1e-3], [0, 0.3, 0.3], 0.3, 0.0),
    ([0, 1e-3, 2e-3], [0, 0.3, 0.3], 0.0, 0.0),
    ([0, 1e-3, 2e-3], [0, 0.3, 0.3], math.nan, 0.0),
    ([0, 1e-3, 2e-3], [0, math.nan, 0.3], 0.3, 0.0),
    ([1e-3, 2e-3, 3e-3], [0.3, 0.3, 0.3], 0.3, 0.0),
    ([0, 1e-3, 2e-3], [0, 0.3, 0.3], 0.3, 2e-3),
    ([0, 1e-3, 2e-3], [0, 0.3], 0.3, 0.0),
])
def test_settling_refuses_an_undecided_trace(times, values, final, start):
    with pytest.raises(ValueError):
        settling_time(times, values, final, start=start)


# Post scripts

def post(command, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "swaref.measure", command], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


def copy_case(name, folder):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder)
    return folder


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_line_post(tmp_path):
    done, figures = post("line", copy_case("line", tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures["ls_ppm_per_v"] == pytest.approx(0.2e-3 / (0.3000375 * 0.55) * 1e6, rel=1e-5)
    assert figures["vreg_move_mv"] == pytest.approx(1.0, rel=1e-5)
    assert set(figures) == {"ls_ppm_per_v", "vreg_move_mv"}


@pytest.mark.parametrize("old, new", [
    (" 3.00100000e-01 ", " nan "),
    (" 4.50400000e-01 \n", "\n"),
    (" 1.90000000e+00  2.99950000e-01  1.90000000e+00  4.51000000e-01 \n", ""),
    ("1.50000000e+00  3.00070000e-01", "1.50000000e+00  3.0007OOOOe-01"),
])
def test_line_post_refuses_a_garbled_file(tmp_path, old, new):
    garble(copy_case("line", tmp_path) / "line.txt", old, new)
    done, figures = post("line", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert done.stderr


def test_startup_post(tmp_path):
    done, figures = post("startup", copy_case("startup", tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"settle_ms": 13.2, "vreg_settle_ms": 1.98,
                                     "vb_settle_ms": 7.5, "vcore_settle_ms": 11.4}, rel=1e-5)


@pytest.mark.parametrize("name, old, new", [
    ("final.txt", " 3.00000000e-01 \n", " 3.10000000e-01 \n"),
    ("final.txt", " 2.50000000e-01 ", " inf "),
    ("startup.txt", " 1.50000000e-02  3.00000000e-01 ", " 1.50000000e-02 "),
    ("startup.txt", " 2.00000000e-02  3.00000000e-01 ", " 2.00000000e-02  3.10000000e-01 "),
])
def test_startup_post_refuses_a_garbled_file(tmp_path, name, old, new):
    garble(copy_case("startup", tmp_path) / name, old, new)
    done, figures = post("startup", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert done.stderr


def test_startup_post_needs_both_files(tmp_path):
    copy_case("startup", tmp_path)
    (tmp_path / "final.txt").unlink()
    done, figures = post("startup", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


# Supply steps

STEP_TIMES = np.round(np.arange(0, 31.02e-3, 10e-6), 9)


def step_traces(dip=0.003, rise=0.0, times=STEP_TIMES):
    """A 0.55 V drop at 1 ms, VREF dipping then overshooting, and a buffer error that moves."""
    supply = np.interp(times, [0, 1e-3, 1.01e-3, 1], [1.95, 1.95, 1.4, 1.4])
    after = np.clip(times - 1.01e-3, 0, None)
    swing = -dip * np.exp(-after / 1e-3) * (times > 1.005e-3) + rise * (after > 5e-3) * np.exp(-after / 20e-3)
    vref = 0.2 + swing
    vcore = 0.199 + swing * 0.5
    return times, {"vsup": supply, "vref": vref, "vcore": vcore,
                   "vreg": 0.5 - 0.01 * (times > 1e-3), "tail": 0.9 + 0.02 * (times > 1e-3),
                   "kick": 0.004 * (times > 2e-3)}


def test_step_takes_the_deeper_side():
    times, traces = step_traces(dip=0.003, rise=0.001)
    figures = step_figures(times, traces)
    assert figures["step_v"] == pytest.approx(0.55, rel=1e-9)
    assert figures["step_dev_pct"] == pytest.approx(1.5, rel=1e-3)
    assert figures["vcore_dev_pct"] == pytest.approx(0.0015 / 0.199 * 100, rel=1e-3)
    assert figures["buffer_dev_mv"] == pytest.approx(1.5, rel=1e-3)
    assert figures["vreg_dev_mv"] == pytest.approx(10.0, rel=1e-9)
    assert figures["tail_dev_mv"] == pytest.approx(20.0, rel=1e-9)
    assert figures["kick_mv"] == pytest.approx(4.0, rel=1e-9)


def test_step_takes_the_higher_side():
    times, traces = step_traces(dip=0.001, rise=0.006)
    rise = 0.006 * math.exp(-5e-3 / 20e-3)
    assert step_figures(times, traces)["step_dev_pct"] == pytest.approx(rise / 0.2 * 100, rel=1e-2)


def test_step_of_a_rising_supply():
    times, traces = step_traces()
    traces["vsup"] = 3.35 - traces["vsup"]
    assert step_figures(times, traces)["step_v"] == pytest.approx(0.55, rel=1e-9)


def test_step_post(tmp_path):
    times, traces = step_traces()
    columns = []
    for node in ("vsup", "vref", "vcore", "vreg", "tail", "kick"):
        columns += [times, traces[node]]
    np.savetxt(tmp_path / "step.txt", np.column_stack(columns))
    done, figures = post("step", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["step_dev_pct"] == pytest.approx(1.5, rel=1e-3)


def short_trace():
    times, traces = step_traces(times=STEP_TIMES[STEP_TIMES < 30e-3])
    return times, traces


def no_step():
    times, traces = step_traces()
    traces["vsup"] = np.full(times.size, 1.95)
    return times, traces


def step_at_start():
    times, traces = step_traces()
    traces["vsup"] = np.interp(times, [0, 10e-6, 1], [1.95, 1.4, 1.4])
    return times, traces


def nan_in_vref():
    times, traces = step_traces()
    traces["vref"][500] = math.nan
    return times, traces


def missing_kick():
    times, traces = step_traces()
    traces["kick"] = traces["kick"][:-3]
    return times, traces


@pytest.mark.parametrize("case", [short_trace, no_step, step_at_start, nan_in_vref, missing_kick])
def test_step_refuses_an_undecided_trace(case):
    with pytest.raises(ValueError):
        step_figures(*case())
