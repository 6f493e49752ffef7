import csv
import random
from pathlib import Path

import numpy as np
import pytest

from swaref import prediction
from swaref.ngspice import SimulationError
from swaref.prediction import BodyTable, coupling_c3, predicted, secant, worst
from swaref.size import TableError
from swaref.tables import HEADERS

STEPS = [(0.0, 0.05, 0.20), (0.05, 0.1, 0.30), (0.1, 0.15, 0.40), (0.15, 0.2, 0.50)]
TEMPS = (0, 27, 70)
REFERENCES = (0.2, 0.25, 0.3)


def c3_value(temp, reference, low):
    # rises 0.001 per C, falls 0.1 per V of VSG, rises 0.5 per V of forward bias
    return 0.3 + 0.001 * temp - 0.1 * (reference - 0.25) + 0.5 * low


def body_rows(process="tt", length=0.25, temps=TEMPS, references=REFERENCES):
    rows = []
    for temp in temps:
        for reference in references:
            for low, high, _ in STEPS:
                rows.append({"process": process, "temp_c": float(temp), "l_um": length,
                             "reference_vsg_v": reference, "id_a_per_um": 1e-12,
                             "forward_low_v": low, "forward_high_v": high,
                             "c3": c3_value(temp, reference, low)})
            # the whole 0 to 0.2 V span, which the steps must not take
            rows.append({"process": process, "temp_c": float(temp), "l_um": length,
                         "reference_vsg_v": reference, "id_a_per_um": 1e-12,
                         "forward_low_v": 0.0, "forward_high_v": 0.2, "c3": 9.0})
    return rows


def write_body(folder, rows):
    header = HEADERS["body"]
    with open(Path(folder) / "body.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([row[column] for column in header])


# Secant C3 over the steps

def test_secant_inside_the_first_step():
    assert secant(STEPS, 0.03) == pytest.approx(0.20)


def test_secant_averages_the_steps_it_spans():
    assert secant(STEPS, 0.1) == pytest.approx(0.25)
    assert secant(STEPS, 0.075) == pytest.approx((0.20 * 0.05 + 0.30 * 0.025) / 0.075)
    assert secant(STEPS, 0.2) == pytest.approx(0.35)


def test_reverse_bias_takes_the_first_step():
    assert secant(STEPS, -0.08) == pytest.approx(0.20)


def test_forward_bias_beyond_the_tables_fails():
    with pytest.raises(TableError):
        secant(STEPS, 0.25)


# Interpolation of the tables

def test_table_at_a_grid_point():
    table = BodyTable(body_rows(), "tt", 0.25)
    assert table.c3(27, 0.25, 0.03) == pytest.approx(c3_value(27, 0.25, 0.0))


def test_table_interpolates_in_temperature_and_vsg():
    table = BodyTable(body_rows(), "tt", 0.25)
    assert table.c3(13.5, 0.25, 0.03) == pytest.approx(0.3 + 0.0135)
    assert table.c3(48.5, 0.25, 0.03) == pytest.approx(0.3 + 0.0485)
    assert table.c3(27, 0.275, 0.03) == pytest.approx(0.3 + 0.027 - 0.0025)
    assert table.c3(27, 0.225, 0.03) == pytest.approx(0.3 + 0.027 + 0.0025)


def test_table_holds_the_nearest_vsg_outside_its_range():
    table = BodyTable(body_rows(), "tt", 0.25)
    assert table.c3(27, 0.11, 0.03) == pytest.approx(table.c3(27, 0.2, 0.03))
    assert table.c3(27, 0.4, 0.03) == pytest.approx(table.c3(27, 0.3, 0.03))
    assert table.c3(27, 0.11, 0.03) > table.c3(27, 0.4, 0.03)


def test_table_reads_forward_bias_as_a_secant():
    table = BodyTable(body_rows(), "tt", 0.25)
    first, second = c3_value(0, 0.25, 0.0), c3_value(0, 0.25, 0.05)
    assert table.c3(0, 0.25, 0.1) == pytest.approx((first + second) / 2)


def test_table_ignores_the_order_of_rows():
    rows = body_rows()
    shuffled = rows[:]
    random.Random(3).shuffle(shuffled)
    for forward in (-0.05, 0.03, 0.12):
        assert (BodyTable(shuffled, "tt", 0.25).c3(40, 0.23, forward)
                == pytest.approx(BodyTable(rows[::-1], "tt", 0.25).c3(40, 0.23, forward)))


def test_table_keeps_its_own_process_and_length():
    rows = body_rows() + [dict(row, process="ss", c3=row["c3"] + 0.1) for row in body_rows()]
    rows += [dict(row, l_um=0.5, c3=row["c3"] + 0.2) for row in body_rows()]
    assert BodyTable(rows, "ss", 0.25).c3(27, 0.25, 0.03) == pytest.approx(0.427)
    assert BodyTable(rows, "tt", 0.25).c3(27, 0.25, 0.03) == pytest.approx(0.327)


def test_table_fails_outside_its_temperatures():
    table = BodyTable(body_rows(), "tt", 0.25)
    with pytest.raises(TableError):
        table.c3(85, 0.25, 0.03)


def test_table_without_the_process_fails():
    with pytest.raises(TableError):
        BodyTable(body_rows(), "ff", 0.25)


def test_table_with_a_missing_point_fails():
    rows = [row for row in body_rows() if not (row["temp_c"] == 27 and row["reference_vsg_v"] == 0.3)]
    with pytest.raises(TableError):
        BodyTable(rows, "tt", 0.25)


def test_table_without_a_first_step_fails():
    rows = [row for row in body_rows() if row["forward_low_v"] != 0.0]
    with pytest.raises(TableError):
        BodyTable(rows, "tt", 0.25)


def test_table_with_a_negative_c3_fails():
    rows = body_rows()
    rows[5]["c3"] = -0.3
    with pytest.raises(TableError):
        BodyTable(rows, "tt", 0.25)


def test_body_file_read_from_the_tables(tmp_path):
    write_body(tmp_path, body_rows())
    table = prediction.body_table("tt", 0.25, tmp_path)
    assert table.c3(70, 0.25, 0.03) == pytest.approx(0.37)


def test_missing_body_file_fails(tmp_path):
    with pytest.raises(TableError):
        prediction.body_table("tt", 0.25, tmp_path)


def test_garbled_body_file_fails(tmp_path):
    rows = body_rows()
    rows[2]["c3"] = "n/a"
    write_body(tmp_path, rows)
    with pytest.raises(TableError):
        prediction.body_table("tt", 0.25, tmp_path)


# Predicted output

def test_prediction_known_answer():
    assert predicted(0.2, 0.3, 0.25)[0] == pytest.approx(0.22)


def test_prediction_weighs_the_n_type_stage_by_c3():
    # swapping the stages gives 0.28, doubling C3 gives 0.2333
    assert predicted(0.3, 0.2, 0.25)[0] == pytest.approx(0.28)
    assert predicted(0.2, 0.3, 0.5)[0] == pytest.approx(0.7 / 3)


def test_prediction_point_by_point():
    result = predicted([0.2, 0.21], [0.3, 0.19], [0.25, 0.3])
    assert result == pytest.approx([0.22, (0.21 + 0.3 * 0.19) / 1.3])


@pytest.mark.parametrize("v2tp, v2tn, c3", [
    ([0.2, 0.2], [0.3], 0.25),
    ([0.2, float("nan")], [0.3, 0.3], 0.25),
    ([0.2], [0.3], -0.25),
    ([], [], 0.25),
])
def test_prediction_rejects_bad_input(v2tp, v2tn, c3):
    with pytest.raises(ValueError):
        predicted(v2tp, v2tn, c3)


# Worst difference

def test_worst_keeps_the_sign_and_the_temperature():
    temps = [0, 35, 70]
    assert worst(temps, [0.001, -0.003, 0.002]) == (pytest.approx(-0.003), 35)


def test_worst_in_both_orders():
    temps = [0, 35, 70]
    assert worst(temps, [0.004, 0.001, -0.002]) == (pytest.approx(0.004), 0)
    assert worst(temps, [-0.002, 0.001, 0.004]) == (pytest.approx(0.004), 70)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        worst([0, 35], [0.001])
    with pytest.raises(ValueError):
        worst([0, 35], [0.001, float("nan")])


# C3 measured from the raised well

def test_coupling_known_answer():
    well = np.array([0.20, 0.12])
    assert coupling_c3(well, well + 0.01 * 0.2) == pytest.approx([0.25, 0.25])
    assert coupling_c3(well, well + 0.01 * 0.25) == pytest.approx([1 / 3, 1 / 3])


def test_coupling_rejects_a_wrong_slope():
    with pytest.raises(ValueError):
        coupling_c3([0.2], [0.199])
    with pytest.raises(ValueError):
        coupling_c3([0.2], [0.211])
    with pytest.raises(ValueError):
        coupling_c3([0.2, 0.2], [0.202])


# Decks and logs

def test_prediction_deck_ties_the_replica_well_to_its_source():
    text, vectors = prediction.deck(Path("h.spice"), Path("n.spice"), Path("/root"), 5, "d.txt",
                                    prediction.RUNS["prediction"])
    assert "xsource xdut.vreg vsource vsource trim0 trim1 trim2 vdd 0 swaref_ptype" in text
    assert ".param bit0=1 bit1=0 bit2=1" in text
    assert vectors == ["vref", "vb", "vcore", "vreg", "source"]


def test_deck_without_replicas_leaves_the_ptype_schematic_out():
    text, vectors = prediction.deck(Path("h.spice"), Path("n.spice"), Path("/root"), 3, "d.txt", ())
    assert "swaref_ptype" not in text
    assert vectors == ["vref", "vb", "vcore", "vreg"]


def test_coupling_deck_raises_one_well_above_vb():
    text, vectors = prediction.deck(Path("h.spice"), Path("n.spice"), Path("/root"), 3, "d.txt",
                                    prediction.RUNS["coupling"])
    assert "vraise raised xdut.vb dc 0.01" in text
    assert "xwell xdut.vreg xdut.vb vwell" in text
    assert "xraised xdut.vreg raised vraised" in text
    assert vectors[-3:] == ["source", "well", "raised"]


def test_failed_operating_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")
    with pytest.raises(SimulationError):
        prediction.check_operating_point(log)
    log.write_text("Note: Dynamic gmin stepping completed\n")
    prediction.check_operating_point(log)
