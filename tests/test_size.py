import collections
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from swaref import size, tables

ROOT = Path(__file__).resolve().parents[1]

N = 1.3
BODY = 0.2
SCALE = 500.0


def gap_offset(temp):
    return 0.2 - 5e-4 * (temp - 27)


def synthetic(volts, temp):
    """A load rising exponentially in V and a top device falling with its body effect."""
    vt = size.thermal_voltage(temp)
    load = SCALE * np.exp((volts - gap_offset(temp)) / (N * vt))
    top = np.exp(-BODY * volts / (N * vt))
    return load, top


def expected_zero_tc():
    cold, hot = size.thermal_voltage(size.COLD), size.thermal_voltage(size.HOT)
    volts = (gap_offset(size.COLD) * hot - gap_offset(size.HOT) * cold) / ((1 + BODY) * (hot - cold))
    room = size.thermal_voltage(size.ROOM)
    ratio = SCALE * math.exp(((1 + BODY) * volts - gap_offset(size.ROOM)) / (N * room))
    return volts, ratio


def test_zero_tc_matches_closed_form():
    load, top = {}, {}
    for temp in size.TEMPERATURES:
        load[temp], top[temp] = synthetic(size.GRID, temp)
    volts, ratio = size.zero_tc(size.GRID, load, top)
    want_volts, want_ratio = expected_zero_tc()
    assert 0.2 < want_volts < 0.4
    assert volts == pytest.approx(want_volts, abs=2e-4)
    assert ratio == pytest.approx(want_ratio, rel=0.01)


def test_zero_tc_moves_with_the_sign_of_the_threshold_drift():
    load, top = {}, {}
    for temp in size.TEMPERATURES:
        vt = size.thermal_voltage(temp)
        drift = 0.2 + 5e-4 * (temp - 27)
        load[temp] = SCALE * np.exp((size.GRID - drift) / (N * vt))
        top[temp] = np.exp(-BODY * size.GRID / (N * vt))
    volts, _ = size.zero_tc(size.GRID, load, top)
    assert math.isnan(volts) or abs(volts - expected_zero_tc()[0]) > 0.05


def test_zero_tc_without_a_crossing_is_nan():
    load = {temp: np.exp(size.GRID / 0.03) for temp in size.TEMPERATURES}
    top = {temp: np.ones_like(size.GRID) for temp in size.TEMPERATURES}
    load[size.HOT] = load[size.HOT] * 2
    volts, ratio = size.zero_tc(size.GRID, load, top)
    assert math.isnan(volts) and math.isnan(ratio)


def test_operating_point_at_a_known_ratio():
    load, top = synthetic(size.GRID, size.ROOM)
    vt = size.thermal_voltage(size.ROOM)
    want = 0.25
    ratio = SCALE * math.exp(((1 + BODY) * want - gap_offset(size.ROOM)) / (N * vt))
    assert size.operating_point(size.GRID, load, top, ratio) == pytest.approx(want, abs=2e-4)
    assert size.operating_point(size.GRID, load, top, 2 * ratio) > want + 0.01


def test_crossings_finds_both_roots():
    volts = np.linspace(0, 1, 101)
    roots = size.crossings(volts, (volts - 0.205) * (volts - 0.705))
    assert roots == pytest.approx([0.205, 0.705], abs=1e-3)


def test_settle_time():
    vt = size.thermal_voltage(27)
    time = size.settle_time(2e-12, 0.3, 1e-12, 1.5, 27)
    assert time == pytest.approx(2 * (0.3 + 4.6 * 1.5 * vt))
    assert size.settle_time(2e-12, 0.3, 2e-12, 1.5, 27) == pytest.approx(time / 2)


def test_line_rejection():
    # With a large VDS only the DIBL term is left
    assert size.line_rejection(30.0, 5.0, 0.5, 1.0, 27) == pytest.approx(71.0, rel=1e-6)
    vt = size.thermal_voltage(70)
    saturation = math.exp(-0.13 / vt) / (vt * (1 - math.exp(-0.13 / vt)))
    assert size.line_rejection(30.0, 5.0, 0.0, 0.13, 70) == pytest.approx(1 + 35.0 / saturation)
    assert math.isnan(size.line_rejection(30.0, 5.0, 0.5, -0.01, 27))


def test_junction_split_recovers_known_densities():
    area, edge = 2e-15, 4e-16
    currents = [2 * (area * a + edge * p) for a, p in tables.LEAKAGE_LAYOUTS]
    found = tables.solve_junction(currents, tables.LEAKAGE_LAYOUTS)
    assert found == pytest.approx((area, edge), rel=1e-9)


def write_tables(folder, rows=None):
    for name, header in tables.HEADERS.items():
        body = (rows or {}).get(name, [])
        text = ",".join(header) + "\n" + "".join(",".join(map(str, row)) + "\n" for row in body)
        (folder / f"{name}.csv").write_text(text)


ZERO_ROW = ["tt", 27, "nfet_01v8_lvt", 0.15, 0.0, 0.15, 3e-13, 1e-15, 300]


def test_missing_table_raises(tmp_path):
    with pytest.raises(size.TableError, match="missing"):
        size.read_table(tmp_path, "zero_vgs")
    with pytest.raises(size.TableError):
        size.Tables(tmp_path)


def test_empty_table_raises(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(size.TableError, match="no rows"):
        size.read_table(tmp_path, "zero_vgs")


def test_wrong_header_raises(tmp_path):
    (tmp_path / "zero_vgs.csv").write_text("process,temp_c,device\ntt,27,nfet_01v8\n")
    with pytest.raises(size.TableError, match="header"):
        size.read_table(tmp_path, "zero_vgs")


def test_garbled_number_raises(tmp_path):
    bad = list(ZERO_ROW)
    bad[6] = "3e-1x"
    write_tables(tmp_path, {"zero_vgs": [ZERO_ROW, bad]})
    with pytest.raises(size.TableError, match="line 3"):
        size.read_table(tmp_path, "zero_vgs")


def test_short_row_raises(tmp_path):
    write_tables(tmp_path, {"zero_vgs": [ZERO_ROW[:-2]]})
    with pytest.raises(size.TableError, match="fields"):
        size.read_table(tmp_path, "zero_vgs")


def test_nan_raises(tmp_path):
    bad = list(ZERO_ROW)
    bad[7] = "nan"
    write_tables(tmp_path, {"zero_vgs": [bad]})
    with pytest.raises(size.TableError):
        size.read_table(tmp_path, "zero_vgs")


def test_good_row_reads(tmp_path):
    write_tables(tmp_path, {"zero_vgs": [ZERO_ROW]})
    rows = size.read_table(tmp_path, "zero_vgs")
    assert rows[0]["id_a_per_um"] == pytest.approx(3e-13)
    assert rows[0]["device"] == "nfet_01v8_lvt"


def test_missing_curve_raises(tmp_path):
    write_tables(tmp_path, {"zero_vgs": [ZERO_ROW]})
    rows = size.read_table(tmp_path, "zero_vgs")
    with pytest.raises(size.TableError, match="too few"):
        size.group(rows, ("process", "temp_c", "device", "l_um", "vds_v"), "vsb_v", "zero_vgs.csv")


# The sizes against the netlists

NETLISTS = sorted((ROOT / "netlist").glob("swaref_*.spice"))


def netlist_devices(text):
    """Kit devices of each subcircuit, counted by (cell, model, w, l, nf)."""
    counts = collections.Counter()
    cell = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            cell = words[1]
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not words[0].lower().startswith("x") or not models:
            continue
        if re.search(r"\bm\s*=", line):
            raise ValueError(f"{cell}: m= on {words[0]}")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        key = (cell, models[0].removeprefix("sky130_fd_pr__"), float(params["w"]), float(params["l"]),
               int(params.get("nf", 1)))
        counts[key] += 1
    return counts


def printed_devices(text):
    counts = collections.Counter()
    lines = text.splitlines()
    assert lines[0].split()[:7] == ["cell", "device", "model", "w_um", "l_um", "nf", "copies"]
    for line in lines[2:]:
        if not line.strip():
            break
        cell, _, model, width, length, fingers, copies = line.split()[:7]
        counts[(cell, model, float(width), float(length), int(fingers))] += int(copies)
    return counts


def size_printout():
    done = subprocess.run([sys.executable, "-m", "swaref.size", "--devices"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_sizes_are_the_netlists():
    netlist = netlist_devices("\n".join(path.read_text() for path in NETLISTS))
    printed = printed_devices(size_printout())
    assert set(cell for cell, *_ in printed) == set(size.BLOCKS)
    differences = {key: (printed.get(key, 0), netlist.get(key, 0)) for key in set(printed) | set(netlist)
                   if printed.get(key, 0) != netlist.get(key, 0)}
    assert not differences, f"(printed, netlist) copies differ: {differences}"


def test_a_changed_width_is_found():
    text = (ROOT / "netlist" / "swaref_ptype.spice").read_text()
    assert " w=0.42 l=0.25 " in text
    changed = text.replace(" w=0.42 l=0.25 ", " w=0.36 l=0.25 ", 1)
    assert netlist_devices(changed) != netlist_devices(text)
    assert netlist_devices(changed)[("swaref_ptype", "pfet_01v8", 0.36, 0.25, 1)] == 1


def test_trim_units_follow_the_load_unit():
    sizes = size.read_sizes()
    units = size.trim_units(sizes["swaref_ptype"]["m8"])
    assert [unit.copies for unit in units] == [1] * 7
    assert {(unit.w, unit.l) for unit in units} == {(sizes["swaref_ptype"]["m8"].w, sizes["swaref_ptype"]["m8"].l)}


def test_a_size_table_without_a_reason_fails(tmp_path):
    text = size.SIZES.read_text()
    bad = tmp_path / "sizes.toml"
    bad.write_text(re.sub(r"^reason = .*\n", "", text, count=1, flags=re.M))
    with pytest.raises(ValueError, match="lacks reason"):
        size.read_sizes(bad)
