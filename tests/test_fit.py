import math

import numpy as np
import pytest

from swaref import fit, model, population
from swaref.ngspice import SimulationError

TEMPS = np.arange(0, 71, 10.0)


EQUAL = (1.0,) * 7
NONE = (0.0,) * 7


def curves(weights, tilts=NONE, temps=TEMPS):
    x = fit.axis(temps)
    return [w * np.exp(t * x) for w, t in zip(weights, tilts)]


def drops(weights, tilts=NONE, slope=(1.3, 0.05), bend=-0.04):
    x = fit.axis(TEMPS)
    vt = fit.thermal_voltage(TEMPS)
    table = {}
    for code in fit.CODES:
        log = fit.code_log(code, curves(weights, tilts))
        table[code] = vt * ((slope[0] + slope[1] * x) * log + bend * log * log)
    return table


def loads(weights, tilts=NONE, temps=TEMPS, base=-3e-12, junction=2.6e-12, scale=1.0):
    """Currents into VCORE at every code: M8's four units and the selected ones, less M9's."""
    units = curves(weights, tilts, temps)
    table = {}
    for code in fit.CODES:
        added = sum(selected * unit for selected, unit in zip(fit.selected(fit.bits(code)), units))
        table[code] = (scale * base * (1 + added / fit.LOAD_UNITS) + junction) * np.ones(len(temps))
    return table


def both(weights, tilts=NONE, temps=TEMPS, **keys):
    """The load currents and those with VB raised, which scales the units to 60%."""
    return loads(weights, tilts, temps, **keys), loads(weights, tilts, temps, scale=0.6, **keys)


# Thermometer decode

def test_code_selects_its_first_units():
    for code in fit.CODES:
        assert fit.selected(fit.bits(code)) == [1] * code + [0] * (7 - code)


def test_decode_between_levels_lies_between():
    levels = fit.selected([0.5, 0.5, 0.5])
    assert all(0 < level < 1 for level in levels)


# Unit weights

def test_fit_weights_finds_equal_units():
    found = fit.fit_weights(TEMPS, *both(EQUAL))
    assert [found[f"weight_{unit}"] for unit in fit.UNITS] == pytest.approx(EQUAL, rel=1e-9)
    assert fit.weight_error_pct(found) < 1e-6


def test_fit_weights_follow_a_unit_that_drifts_with_temperature():
    weights = (0.9, 1.1, 1.0, 1.0, 1.0, 0.8, 1.0)
    tilts = (0.08, 0.0, -0.05, 0.0, 0.0, 0.0, 0.0)
    found = fit.fit_weights(TEMPS, *both(weights, tilts))
    assert found["weight_1"] == pytest.approx(0.9, rel=1e-6)
    assert found["weight_tc_1"] == pytest.approx(0.08, abs=1e-6)
    assert found["weight_tc_3"] == pytest.approx(-0.05, abs=1e-6)
    assert fit.weight_error_pct(found) == pytest.approx(20, rel=1e-6)


def test_fit_weights_see_unit_five_on_unit_four_gate():
    found = fit.fit_weights(TEMPS, *both((1.0, 1.0, 1.0, 2.0, 0.0, 1.0, 1.0)))
    assert found["weight_4"] == pytest.approx(2, rel=1e-6)
    assert found["weight_5"] == pytest.approx(fit.WEIGHT_FLOOR, rel=1e-6)
    assert fit.weight_error_pct(found) == pytest.approx(100, abs=0.2)


def test_added_units_leave_out_the_junctions():
    table, raised = both(EQUAL)
    added = fit.added_units(table, raised)
    assert [float(added[code][0]) for code in fit.CODES] == pytest.approx(list(fit.CODES))
    assert fit.m8_current(table, raised) == pytest.approx(np.full(len(TEMPS), -3e-12))


def test_added_units_refuse_a_trim_without_current():
    table, raised = both(EQUAL)
    table[7] = table[0]
    with pytest.raises(ValueError):
        fit.added_units(table, raised)


def test_added_units_refuse_a_raised_run_that_scales_nothing():
    table = loads(EQUAL)
    with pytest.raises(ValueError):
        fit.added_units(table, loads(EQUAL))


def test_fit_trim_finds_the_slope_with_the_weights_held():
    weights = (0.9, 1.1, 1.0, 1.2, 1.0, 0.8, 1.0)
    held = fit.fit_weights(TEMPS, *both(weights))
    found = fit.fit_trim(TEMPS, drops(weights), held)
    assert found["trim_slope_0"] == pytest.approx(1.3, rel=1e-6)
    assert found["trim_slope_1"] == pytest.approx(0.05, abs=1e-6)
    assert found["trim_bend"] == pytest.approx(-0.04, abs=1e-6)


def test_weight_error_takes_a_code_whose_sum_is_off():
    params = {f"weight_{unit}": 1.0 for unit in fit.UNITS}
    params["weight_1"], params["weight_2"] = 1.08, 1.08
    # no unit is 10% off, but code 2 adds 2.16 units against 2
    assert fit.weight_error_pct(params) == pytest.approx(8)
    params["weight_1"] = 0.92
    assert fit.weight_error_pct(params) == pytest.approx(8)
    params["weight_7"] = 1.25
    assert fit.weight_error_pct(params) == pytest.approx(25)


# p-type stage

def test_fit_ptype_recovers_c3_and_the_replica():
    x = fit.axis(TEMPS)
    replica = 0.22 - 0.004 * x
    c3 = 0.25 + 0.01 * x
    data = {"temps": TEMPS, "vb_forced": 0.21}
    code_drops = drops(EQUAL)
    for code in fit.CODES:
        target = replica - code_drops[code]
        for index, step in enumerate(fit.VB_STEPS):
            vb = 0.21 + step
            data[f"ptype_{code}_{index}"] = (target + c3 * vb) / (1 + c3)
    data["ptype_reg"] = (replica + 0.02 * fit.REG_STEP + c3 * 0.21) / (1 + c3)
    data["load_temps"] = np.array([0.0, 35.0, 70.0])
    table, raised = both(EQUAL, temps=data["load_temps"])
    data.update({f"load_{code}": values for code, values in table.items()})
    data.update({f"load_raised_{code}": values for code, values in raised.items()})
    params, vp = fit.fit_ptype(data)
    assert params["c3_0"] == pytest.approx(0.25, abs=1e-6)
    assert params["c3_1"] == pytest.approx(0.01, abs=1e-6)
    assert params["vp_0"] == pytest.approx(0.22, abs=1e-9)
    assert params["vp_1"] == pytest.approx(-0.004, abs=1e-9)
    assert params["vp_reg_0"] == pytest.approx(0.02, abs=1e-6)
    assert vp[3] == pytest.approx(replica - code_drops[3], abs=1e-9)
    assert params["trim_slope_0"] == pytest.approx(1.3, rel=1e-6)
    assert params["weight_6"] == pytest.approx(1.0, rel=1e-9)


def test_least_squares_refuses_a_singular_fit():
    with pytest.raises(ValueError):
        fit.least_squares([np.ones(3), np.ones(3)], np.arange(3.0))


# Sweep files

def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_read_sweep_reads_a_temperature_sweep(tmp_path):
    write(tmp_path / "a.txt", [(temp, 0.2 + temp * 1e-4) for temp in range(0, 71, 35)])
    assert fit.read_sweep(tmp_path, "a", (0, 70, 35)) == pytest.approx([0.2, 0.2035, 0.207])


@pytest.mark.parametrize("rows", [
    [(0, 0.2), (35, 0.2)],
    [(0, 0.2), (30, 0.2), (70, 0.2)],
    [(0, 0.2), (35, float("nan")), (70, 0.2)],
    [(0, 0.2, 1.0), (35, 0.2, 1.0), (70, 0.2, 1.0)],
])
def test_read_sweep_fails_on_a_short_or_garbled_sweep(tmp_path, rows):
    write(tmp_path / "a.txt", rows)
    with pytest.raises(SimulationError):
        fit.read_sweep(tmp_path, "a", (0, 70, 35))


def test_read_sweep_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        fit.read_sweep(tmp_path, "none", (0, 70, 35))


def test_read_sweep_fails_on_text(tmp_path):
    (tmp_path / "a.txt").write_text("0 0.2\n35 oops\n70 0.2\n")
    with pytest.raises(SimulationError):
        fit.read_sweep(tmp_path, "a", (0, 70, 35))


# Mismatch terms

def test_with_terms_moves_by_the_difference_only():
    params = {"vb_0": 0.2, "weight_4": 1.0, "c3_0": 0.25}
    moved = fit.with_terms(params, {"vb_0": 0.203, "weight_4": 0.9}, {"vb_0": 0.201, "weight_4": 1.0})
    assert moved == pytest.approx({"vb_0": 0.202, "weight_4": 0.9, "c3_0": 0.25})


def test_model_card_leaves_out_fit_only_values():
    card = fit.model_card({"vb_0": 0.2, "vb_forced": 0.21})
    assert "vb_0=0.2" in card and "vb_forced" not in card


# Agreement

def sweeps(offset):
    base = {f"code_{code}": np.linspace(0.2, 0.21, 15) for code in fit.CODES}
    base.update({f"supply_{k}": np.linspace(0.2, 0.21, 15) for k in range(2)})
    return {name: values + offset.get(name, 0.0) for name, values in base.items()}


def test_agreement_is_the_largest_difference_in_mv():
    transistors = sweeps({})
    moved = sweeps({"code_5": 1.2e-3, "code_2": -0.4e-3, "supply_1": 0.7e-3})
    figures = model.agreement(moved, transistors)
    assert figures["error_mv"] == pytest.approx(1.2)
    assert figures["error_code2_mv"] == pytest.approx(0.4)
    assert figures["error_supply_mv"] == pytest.approx(0.7)


def test_agreement_sees_a_negative_difference():
    figures = model.agreement(sweeps({"code_0": -2e-3}), sweeps({}))
    assert figures["error_mv"] == pytest.approx(2.0)


def test_agreement_fails_when_the_model_lacks_a_sweep():
    moved = sweeps({})
    del moved["code_7"]
    with pytest.raises(ValueError):
        model.agreement(moved, sweeps({}))


# Population

HEADER = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 gmin=1e-17\n.temp 27\n"


def test_sample_header_switches_mismatch_on_with_its_seed():
    text = population.sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    assert ".option seed=17 gmin=1e-17" in text


def test_sample_header_adds_a_seed_where_there_is_none():
    text = population.sample_header(".param MC_MM_SWITCH=0\n", 5)
    assert text.endswith(".option seed=5\n")


def test_sample_header_needs_the_mismatch_switch():
    with pytest.raises(ValueError):
        population.sample_header(".option seed=1\n", 2)


def test_trimmed_picks_the_flattest_code_and_its_tc():
    temps = population.compare_temps()
    table = {f"code_{code}": 0.2 + (4 - code) * 1e-5 * (temps - 35) for code in fit.CODES}
    table["code_4"] = 0.2 + 2e-7 * (temps - 35) ** 2
    code, tc = population.trimmed(table, temps)
    assert code == 4
    assert tc == pytest.approx(2e-7 * 35 ** 2 / (table["code_4"].mean() * 70) * 1e6, rel=1e-6)


def rows(values):
    return [{"seed": k + 1, "code": 3, "tc_ppm": value, "vref_mv": 200.0, "weight_error_pct": 1.0}
            for k, value in enumerate(values)]


def test_summary_takes_the_worst_sample_in_either_order():
    assert population.summary(rows([40.0, 120.0, 60.0]))["tc_ppm"] == 120.0
    figures = population.summary(rows([120.0, 40.0, 60.0]))
    assert figures["tc_ppm"] == 120.0 and figures["worst_seed"] == 1
    assert figures["over_limit"] == 1 and figures["code3_count"] == 3


def test_summary_fails_on_no_sample_or_a_bad_one():
    with pytest.raises(ValueError):
        population.summary([])
    with pytest.raises(ValueError):
        population.summary(rows([40.0, math.nan]))


def test_table_round_trip_and_garbled_table(tmp_path):
    path = tmp_path / "population.csv"
    population.write_table(path, rows([40.0, 55.5]))
    assert [row["tc_ppm"] for row in population.read_table(path)] == [40.0, 55.5]
    path.write_text("seed,code,tc_ppm\n1,3,oops\n")
    with pytest.raises(ValueError):
        population.read_table(path)
    with pytest.raises(ValueError):
        population.read_table(tmp_path / "missing.csv")
