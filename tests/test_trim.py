import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from swaref import kit, trim
from swaref.measure import box_tc_ppm
from swaref.ngspice import SimulationError
from swaref.trim import pick_code

ROOT = Path(__file__).resolve().parents[1]
STEP = 20e-6


def vref(code, temp):
    # slope crosses zero at code 5.3, on top of a bow centred at 35 C
    return 0.25 + (5.3 - code) * STEP * (temp - 27) - 2e-7 * (temp - 35) ** 2


def family(codes=range(8)):
    return {code: vref(code, 0) for code in codes}, {code: vref(code, 70) for code in codes}


def reverse(table):
    return dict(reversed(list(table.items())))


# Picking

def test_pick_finds_the_flattest_code():
    cold, hot = family()
    assert pick_code(cold, hot) == 5


def test_pick_ignores_the_order_of_codes():
    cold, hot = family()
    assert pick_code(reverse(cold), reverse(hot)) == 5
    assert pick_code(reverse(cold), hot) == 5


def test_pick_uses_the_size_of_the_drift():
    # code 5 still rises a little and code 7 falls the most
    cold, hot = family()
    assert hot[7] - cold[7] < hot[6] - cold[6] < 0 < hot[5] - cold[5]
    assert pick_code(cold, hot) == 5


def test_pick_breaks_a_tie_toward_the_lower_code():
    cold = {code: 0.25 for code in range(8)}
    hot = {code: 0.25 + 0.0625 * (code - 2.5) for code in range(8)}
    assert abs(hot[2] - cold[2]) == abs(hot[3] - cold[3])
    assert pick_code(cold, hot) == 2
    assert pick_code(reverse(cold), reverse(hot)) == 2


@pytest.mark.parametrize("cold, hot", [
    (family(range(7))[0], family(range(7))[1]),
    (family()[0], family(range(7))[1]),
    (family(range(7))[0], family()[1]),
    (family()[0], family(range(1, 9))[1]),
    (family(range(9))[0], family(range(9))[1]),
    ({**family()[0], 4: math.nan}, family()[1]),
    (family()[0], {**family()[1], 2: math.inf}),
    (family()[0], {**family()[1], 2: None}),
    (family()[0], {**family()[1], 2: "0.25"}),
    ({str(code): value for code, value in family()[0].items()}, family()[1]),
    ({0: 0.25, True: 0.25, **{code: 0.25 for code in range(2, 8)}}, family()[1]),
    (list(family()[0].values()), family()[1]),
    ({}, {}),
])
def test_pick_refuses_a_bad_code_set(cold, hot):
    with pytest.raises(ValueError):
        pick_code(cold, hot)


# Reversals

def test_a_monotonic_family_has_no_reversal():
    cold, hot = family()
    assert trim.reversals(cold, hot) == 0
    assert trim.reversals(reverse(cold), reverse(hot)) == 0


def test_a_reversal_of_vref_when_cold_counts_its_step():
    cold, hot = family()
    cold[4] = cold[2]
    assert trim.reversals(cold, hot) == 1


def test_each_reversed_step_counts():
    cold, hot = family()
    cold[2] = cold[0]
    hot[6] = hot[4]
    assert trim.reversals(cold, hot) == 2


def test_a_reversal_of_the_slope_alone_counts():
    # both ends fall with the code, but step 5 to 6 flattens the slope
    cold = {code: 0.25 - 1e-3 * code for code in range(8)}
    hot = {code: 0.25 - 1.5e-3 * code for code in range(8)}
    hot[6] = 0.2424
    assert all(hot[code + 1] < hot[code] for code in range(7))
    assert trim.reversals(cold, hot) == 1


def test_a_step_that_reverses_two_curves_counts_once():
    cold, hot = family()
    cold[6], hot[6] = cold[4], hot[4]
    assert trim.reversals(cold, hot) == 1


def test_a_step_that_does_not_move_is_no_reversal():
    cold, hot = family()
    cold[3], hot[3] = cold[2], hot[2]
    assert trim.reversals(cold, hot) == 0


def test_reversals_refuse_a_bad_code_set():
    cold, hot = family(range(7))
    with pytest.raises(ValueError):
        trim.reversals(cold, hot)


# Deck

def test_deck_includes_in_order_and_sets_the_bits(tmp_path):
    text = trim.deck(Path("/h/header.spice"), Path("/h/cells.spice"), Path("/project"),
                     [(5, (0, 70, 70), "code5.txt")])
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    assert includes == ["/h/header.spice", "/h/cells.spice", "/project/netlist/swaref_core.spice",
                        "/project/netlist/swaref.spice", "/project/bench/trim_fixture.sp"]
    assert ".param bit0=1 bit1=0 bit2=1\n.include /project/bench" in text
    assert "\nalterparam bit0=1\nalterparam bit1=0\nalterparam bit2=1\nreset\ndc temp 0 70 70\n" in text
    assert "\nwrdata code5.txt v(vref) v(xdut.vcore) v(xdut.vb)\n" in text
    assert "\nset num_threads=1\n" in text


def test_deck_runs_every_code_in_one_session():
    runs = [(code, (0, 70, 70), f"code{code}.txt") for code in range(8)]
    text = trim.deck(Path("h"), Path("c"), Path("/project"), runs)
    assert text.count("\nreset\n") == 8
    assert text.count(".endc") == 1
    for code in range(8):
        assert f"\nwrdata code{code}.txt " in text
        assert f"\nprint points{code}\n" in text
    assert "alterparam bit0=1\nalterparam bit1=1\nalterparam bit2=1\nreset" in text


# Search, with ngspice replaced by a synthetic VREF(T)

RUN_BLOCK = re.compile(r"((?:alterparam bit\d=\d\n)+)reset\ndc temp (\S+) (\S+) (\S+)\nwrdata (\S+) ")


def fake_run(deck_text, folder, name, points=None):
    figures = {}
    for index, (bits_text, *sweep, data) in enumerate(RUN_BLOCK.findall(deck_text)):
        bits = dict(re.findall(r"bit(\d)=(\d)", bits_text))
        code = sum(int(bits[str(k)]) << k for k in range(3))
        start, stop, step = (float(word) for word in sweep)
        temps = np.arange(start, stop + step / 2, step)
        rows = []
        for temp in temps:
            vb = 0.2 + 0.7e-3 * temp
            vcore = vref(code, temp) + 1e-3
            rows.append(f"{temp:.8e} {vref(code, temp):.8e} {temp:.8e} {vcore:.8e} {temp:.8e} {vb:.8e}\n")
        (Path(folder) / data).write_text("".join(rows))
        figures[f"points{index}"] = float(len(temps) if points is None else points)
    return figures


def test_search_reports_the_chosen_code(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "run", fake_run)
    figures = trim.search(tmp_path, Path("header"), Path("cells"), ROOT)
    temps = [5.0 * k for k in range(15)]
    assert figures["code"] == 5
    assert figures["tc_ppm"] == pytest.approx(box_tc_ppm(temps, [vref(5, t) for t in temps]), rel=1e-6)
    # VCORE - VB is largest at 0 C
    assert figures["well_forward_mv"] == pytest.approx((vref(5, 0) + 1e-3 - 0.2) * 1e3, rel=1e-6)
    assert figures["reversals"] == 0


def test_search_fails_on_a_short_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "run", lambda *args: fake_run(*args, points=1))
    with pytest.raises(SimulationError):
        trim.search(tmp_path, Path("header"), Path("cells"), ROOT)


def test_search_fails_when_a_run_fails(tmp_path, monkeypatch):
    def failing(deck_text, folder, name):
        if "bit2=1" in deck_text:
            raise SimulationError("singular matrix")
        return fake_run(deck_text, folder, name)
    monkeypatch.setattr(trim, "run", failing)
    with pytest.raises(SimulationError):
        trim.search(tmp_path, Path("header"), Path("cells"), ROOT)


# Configuration and command line

def test_options_come_from_the_spice_table(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "swaref.toml"
    config.write_text('[spice]\noptions = "gmin=1e-15 abstol=1e-16"\n')
    assert kit.spice_options(tmp_path) == "gmin=1e-15 abstol=1e-16"
    config.write_text('[spice]\ninclude = []\n')
    with pytest.raises(ValueError):
        kit.spice_options(tmp_path)


def command(arguments, environment):
    return subprocess.run([sys.executable, "-m", "swaref.trim", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_without_signoff_settings_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = command([], environment)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "SIGNOFF_HEADER" in done.stderr


def test_command_with_an_unknown_corner_fails():
    done = command(["--corner", "tt_hot"], dict(os.environ))
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_search_leaves_out_a_core_that_the_netlist_holds(tmp_path, monkeypatch):
    decks = []

    def recording(deck_text, folder, name):
        decks.append(deck_text)
        return fake_run(deck_text, folder, name)

    monkeypatch.setattr(trim, "run", recording)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt swaref_buffer a b\n.ends\n.SUBCKT swaref_core vdd vss\n.ends\n")
    trim.search(tmp_path, Path("header"), netlist, ROOT)
    assert decks and all("netlist/swaref_core.spice" not in text for text in decks)
    assert all("netlist/swaref.spice" in text for text in decks)


def test_subcircuits_are_taken_out_by_name():
    text = "* cells\n.subckt a x\nm1\n.ends a\n.subckt b y\nm2\n.ends\n.subckt c z\nm3\n.ends c\n"
    assert kit.subcircuit_names(text) == {"a", "b", "c"}
    kept = kit.without_subcircuits(text, ["B", "a"])
    assert kit.subcircuit_names(kept) == {"c"}
    assert "m3" in kept and "m1" not in kept and "m2" not in kept


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(ValueError):
        kit.without_subcircuits(".subckt a x\nm1\n", ["a"])
