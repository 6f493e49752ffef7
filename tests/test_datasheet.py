import math
from pathlib import Path

import numpy as np
import pytest

from swaref import curves, datasheet
from swaref.curves import (load_threshold, loop_level, mean_over, parse_where, settled_current,
                           unity_gain, value_at, worst_point)
from swaref.datasheet import core_area, read_specs, read_values, summarize

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


# DC load

def test_load_threshold_of_a_resistive_output():
    # 100 Mohm: 1 mV at exactly 10 pA, which lies on the grid
    currents = [0.0] + curves.LOAD_CURRENTS
    vrefs = [0.2 - current * 1e8 for current in currents]
    assert load_threshold(currents, vrefs) == pytest.approx(1e-11, rel=1e-9)


def test_load_threshold_is_the_same_for_a_rising_output():
    currents = [0.0] + curves.LOAD_CURRENTS
    vrefs = [0.2 + current * 2e8 for current in currents]
    assert load_threshold(currents, vrefs) == pytest.approx(5e-12, rel=0.05)


def test_load_threshold_interpolates_on_a_log_scale():
    assert load_threshold([0.0, 1e-12, 1e-10], [0.2, 0.2, 0.198]) == pytest.approx(1e-11, rel=1e-9)


@pytest.mark.parametrize("currents, vrefs", [
    ([0.0, 1e-12, 1e-11], [0.2, 0.2, 0.1999]),
    ([0.0, 1e-12, 1e-11], [0.2, 0.19, 0.18]),
    ([1e-13, 1e-12, 1e-11], [0.2, 0.2, 0.19]),
    ([0.0, 1e-11, 1e-12], [0.2, 0.2, 0.19]),
    ([0.0, 1e-12, 1e-11], [0.2, math.nan, 0.19]),
    ([0.0, 1e-12], [0.2, 0.19]),
    ([0.0, 1e-12, 1e-11], [0.2, 0.2]),
])
def test_load_threshold_refuses_a_bad_sweep(currents, vrefs):
    with pytest.raises(ValueError):
        load_threshold(currents, vrefs)


# Frequency curves

def test_value_at_is_linear_in_log_frequency():
    assert value_at([1, 10, 1000], [0, 20, 60], 100) == pytest.approx(40, rel=1e-12)


@pytest.mark.parametrize("frequencies, values, frequency", [
    ([1, 10, 1000], [0, 20, 60], 2000),
    ([1, 10, 1000], [0, 20, 60], 0.5),
    ([10, 1, 1000], [0, 20, 60], 100),
    ([1, 10, 1000], [0, math.nan, 60], 100),
    ([1, 10], [0, 20, 60], 5),
])
def test_value_at_refuses_a_bad_curve(frequencies, values, frequency):
    with pytest.raises(ValueError):
        value_at(frequencies, values, frequency)


def single_pole(gain, pole, frequencies):
    loop = gain / (1 + 1j * frequencies / pole)
    return 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))


def test_unity_gain_of_a_single_pole_loop():
    frequencies = np.logspace(-1, 6, 281)
    magnitude, phase = single_pole(100.0, 10.0, frequencies)
    ugf, margin = unity_gain(frequencies, magnitude, phase)
    expected = 10.0 * math.sqrt(100.0 ** 2 - 1)
    assert ugf == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 10.0)), abs=0.2)


def test_unity_gain_of_a_two_pole_loop_has_less_margin():
    frequencies = np.logspace(-1, 7, 321)
    loop = 1000 / ((1 + 1j * frequencies / 1.0) * (1 + 1j * frequencies / 1000.0))
    ugf, margin = unity_gain(frequencies, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))
    # |T| = 1 where f^2 (1 + f^2 / 1e6) = 1e6, so f = 786 Hz and the margin is 51.8 degrees
    assert ugf == pytest.approx(786.2, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.5)


@pytest.mark.parametrize("magnitude, phase", [
    ([-1.0, -5.0, -10.0], [0.0, -45.0, -90.0]),
    ([40.0, 20.0, 10.0], [0.0, -45.0, -90.0]),
    ([40.0, math.nan, -10.0], [0.0, -45.0, -90.0]),
    ([40.0, 20.0, -10.0], [0.0, -45.0]),
])
def test_unity_gain_refuses_a_loop_with_no_crossing(magnitude, phase):
    with pytest.raises(ValueError):
        unity_gain([1.0, 10.0, 100.0], magnitude, phase)


# Supply current

def test_mean_over_a_ramp():
    times = np.linspace(0, 10, 11)
    assert mean_over(times, times * 3, 2.5, 6.5) == pytest.approx(13.5, rel=1e-12)


def test_settled_current_of_a_flat_trace():
    times = np.linspace(0, 10e-3, 201)
    assert settled_current(times, np.full(times.size, 6.9e-9), 5e-3, 10e-3) == pytest.approx(6.9e-9, rel=1e-12)


@pytest.mark.parametrize("slope", [1e-6, -1e-6])
def test_settled_current_refuses_a_drifting_trace(slope):
    times = np.linspace(0, 10e-3, 201)
    with pytest.raises(ValueError):
        settled_current(times, 6.9e-9 * (1 + slope / 1e-8 * times), 5e-3, 10e-3)


@pytest.mark.parametrize("start, stop", [(5e-3, 11e-3), (-1e-3, 5e-3), (6e-3, 5e-3)])
def test_mean_over_refuses_a_window_outside_the_trace(start, stop):
    times = np.linspace(0, 10e-3, 201)
    with pytest.raises(ValueError):
        mean_over(times, np.ones(times.size), start, stop)


# Sign-off values

def test_parse_where():
    assert parse_where("fs_cold temp=0 vdd=1.4") == ("fs_cold", {"temp": 0.0, "vdd": 1.4})
    assert parse_where("sf_hot") == ("sf_hot", {})


@pytest.mark.parametrize("where", ["", "hot temp=0", "tt temp=cold", "tt sample 20", "tt cload=5p"])
def test_parse_where_refuses_what_it_cannot_read(where):
    with pytest.raises(ValueError):
        parse_where(where)


def rows(name, points):
    return [{"row": name, "where": where, "value": value, "unit": "ms", "netlist": "schematic", "config": "swaref"}
            for where, value in points]


@pytest.mark.parametrize("points", [
    [("ss_cold temp=0 vdd=1.4", 15.2), ("fs_cold temp=0 vdd=1.4", 20.0)],
    [("fs_cold temp=0 vdd=1.4", 20.0), ("ss_cold temp=0 vdd=1.4", 15.2)],
])
def test_worst_point_is_the_largest_in_either_order(points):
    assert worst_point(rows("startup", points), "startup") == ("fs_cold", {"temp": 0.0, "vdd": 1.4}, 20.0)


def test_worst_point_needs_the_row():
    with pytest.raises(ValueError):
        worst_point(rows("startup", [("tt temp=0 vdd=1.4", 6.5)]), "supply_step")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_of_a_max_row(order):
    summary = summarize({"name": "startup", "max": 25}, rows("startup", [("tt", 6.5), ("fs_cold", 20.0)][::order]))
    assert (summary["value"], summary["where"], summary["margin"]) == (20.0, "fs_cold", 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_of_a_min_row(order):
    summary = summarize({"name": "pm", "min": 55}, rows("pm", [("tt", 90.0), ("sf_hot", 85.5)][::order]))
    assert (summary["value"], summary["where"], summary["margin"]) == (85.5, "sf_hot", 30.5)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_of_a_window_takes_the_nearer_limit(order):
    points = [("fs_cold", 112.0), ("sf_hot", 300.0), ("tt", 204.0)][::order]
    summary = summarize({"name": "vref", "min": 80, "max": 450}, rows("vref", points))
    assert (summary["where"], summary["margin"], summary["least"], summary["greatest"]) == ("fs_cold", 32.0, 112.0, 300.0)


def test_summary_of_a_missed_row_has_a_negative_margin():
    summary = summarize({"name": "floor", "min": 4}, rows("floor", [("ss_cold", 3.88)]))
    assert summary["margin"] == pytest.approx(-0.12)


def test_summary_of_a_row_without_values():
    assert summarize({"name": "model", "max": 1.5}, rows("startup", [("tt", 6.5)])) is None


def test_summary_needs_a_limit():
    with pytest.raises(ValueError):
        summarize({"name": "startup"}, rows("startup", [("tt", 6.5)]))


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "startup,fs_cold temp=0 vdd=1.4,19.9939,ms,schematic\n"
                    'vref_spread,"tt temp=27, sigma/mean of 50 samples",0.0208,,schematic\n')
    values = read_values(path, "swaref")
    assert [entry["value"] for entry in values] == [19.9939, 0.0208]
    assert values[1]["where"] == "tt temp=27, sigma/mean of 50 samples"
    assert {entry["config"] for entry in values} == {"swaref"}


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value,unit\nstartup,tt,6.5,ms\n",
    HEADER + "startup,tt,fast,ms,schematic\n",
    HEADER + "startup,tt,nan,ms,schematic\n",
    HEADER + "startup,tt,6.5\n",
    HEADER + "startup,tt,6.5,ms,schematic,extra\n",
    HEADER + ",tt,6.5,ms,schematic\n",
])
def test_read_values_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_values(path, "swaref")


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "values.csv", "swaref")


def test_read_specs_puts_included_rows_first(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\nmax = 1\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "own"\nmin = 2\n')
    assert [spec["name"] for spec in read_specs("config.toml", tmp_path)] == ["locked", "own"]


def test_read_specs_refuses_an_include_loop(tmp_path):
    (tmp_path / "config.toml").write_text('include = "config.toml"\n')
    with pytest.raises(ValueError):
        read_specs("config.toml", tmp_path)


def test_project_specs_hold_every_locked_row():
    names = {spec["name"] for spec in datasheet.config_specs(ROOT)["swaref"]}
    assert {"vref_typical", "tc_typical", "startup", "supply_step", "psrr_100hz"} <= names


def test_pending_keys_match_with_wildcards():
    keys = ["swaref:spec:model_agreement", "swaref:spec:stage_*", "model"]
    assert datasheet.is_pending(keys, "swaref", "stage_floor_ptype")
    assert not datasheet.is_pending(keys, "swaref", "tc_typical")
    assert not datasheet.is_pending(keys, "swaref_core", "model_agreement")


def test_limit_text():
    assert datasheet.limit_text({"name": "a", "min": 80, "max": 450}) == "80 to 450"
    assert datasheet.limit_text({"name": "a", "max": 1.5}) == "at most 1.5"
    assert datasheet.limit_text({"name": "a", "min": 55}) == "at least 55"


def test_step_misses_names_each_step_over_the_limit():
    assert curves.step_misses([]) == ""
    assert curves.step_misses(["the rise at code 2"]) == "The rise at code 2 misses the 1%. "
    assert curves.step_misses(["the drop at code 2", "the rise at code 2"]) == \
        "The drop at code 2 and the rise at code 2 miss the 1%. "


# Decks and layout

def test_bits_of_a_code():
    assert curves.bits(5) == [1, 0, 1]
    assert curves.bits(6) == [0, 1, 1]
    for code in (8, -1, 2.0, "3"):
        with pytest.raises(ValueError):
            curves.bits(code)


def test_loop_level_brings_out_the_inverting_input():
    text = loop_level(ROOT)
    assert text.startswith(".subckt swaref_loop vdd vref vfb trim0 trim1 trim2 vss")
    assert "xbuffer vdd vcore vfb vref kick vss swaref_buffer" in text
    assert text.rstrip().endswith(".ends swaref_loop")


def test_loop_level_needs_exactly_one_buffer(tmp_path):
    (tmp_path / "netlist").mkdir()
    text = (ROOT / "netlist" / "swaref.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xbuffer"))
    (tmp_path / "netlist" / "swaref.spice").write_text(text.replace(line, line + "\n" + line.replace("xbuffer", "xbuffer2")))
    with pytest.raises(ValueError):
        loop_level(tmp_path)


def test_core_area_from_a_gds(tmp_path):
    gdstk = pytest.importorskip("gdstk")
    library = gdstk.Library()
    cell = library.new_cell("swaref_core")
    cell.add(gdstk.rectangle((-2, 1), (8, 21)))
    library.new_cell("other").add(gdstk.rectangle((0, 0), (100, 100)))
    library.write_gds(str(tmp_path / "core.gds"))
    width, height, area = core_area(tmp_path / "core.gds")
    assert (width, height, area) == pytest.approx((10.0, 20.0, 200.0))
    with pytest.raises(ValueError):
        core_area(tmp_path / "core.gds", "missing")
    with pytest.raises(FileNotFoundError):
        core_area(tmp_path / "none.gds")


def test_sections_in_datasheet_order():
    names = [datasheet.section_name(path) for path in datasheet.SECTIONS]
    assert names[:3] == ["pins", "model", "prediction"]
    assert names.index("current") < names.index("population") < names.index("noise") < names.index("layout")
    assert names[-1] == "signoff_rows"
    assert len(set(names)) == len(names)
