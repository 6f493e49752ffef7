import math
from pathlib import Path

import numpy as np
import pytest

from swaref import noise
from swaref.ngspice import SimulationError
from swaref.noise import agrees, check_point, integrate, spot

# 20 points a decade from 0.1 Hz to 100 kHz, as the noise runs use
FREQS = np.logspace(-1, 5, 121)


def white(level):
    return np.full(FREQS.size, level)


def flicker(level_at_1hz):
    return level_at_1hz / np.sqrt(FREQS)


# Integration

def test_white_noise_known_answer():
    assert integrate(FREQS, white(1e-6), 0.1, 10) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-9)


def test_flicker_noise_known_answer():
    assert integrate(FREQS, flicker(2e-6), 0.1, 10) == pytest.approx(2e-6 * math.sqrt(math.log(100)),
                                                                     rel=1e-9)


def test_band_edges_between_points():
    low, high = 0.37, 4321.0
    assert integrate(FREQS, white(3e-7), low, high) == pytest.approx(3e-7 * math.sqrt(high - low), rel=1e-9)
    assert integrate(FREQS, flicker(1e-6), low, high) == pytest.approx(
        1e-6 * math.sqrt(math.log(high / low)), rel=1e-9)


def test_flicker_on_white_adds_in_power():
    density = np.sqrt(flicker(1e-6) ** 2 + white(1e-7) ** 2)
    expected = math.sqrt(1e-12 * math.log(1e6) + 1e-14 * (1e5 - 0.1))
    assert integrate(FREQS, density, 0.1, 1e5) == pytest.approx(expected, rel=2e-3)


def test_integration_scales_with_the_density():
    density = flicker(1e-6)
    assert integrate(FREQS, 2 * density, 0.1, 10) == pytest.approx(2 * integrate(FREQS, density, 0.1, 10))


@pytest.mark.parametrize("freqs, density, band", [
    (FREQS, white(1e-6), (0.05, 10)),
    (FREQS, white(1e-6), (10, 1e6)),
    (FREQS, white(1e-6), (10, 10)),
    (FREQS[::-1], white(1e-6), (0.1, 10)),
    (FREQS, np.append(white(1e-6)[:-1], np.nan), (0.1, 10)),
    (FREQS, np.append(white(1e-6)[:-1], 0.0), (0.1, 10)),
    (FREQS, white(1e-6)[:-1], (0.1, 10)),
    (FREQS[:1], white(1e-6)[:1], (0.1, 0.1)),
])
def test_integration_rejects_bad_input(freqs, density, band):
    with pytest.raises(ValueError):
        integrate(freqs, density, *band)


# Spot densities

def test_spot_on_and_between_points():
    density = flicker(1e-6)
    assert spot(FREQS, density, 10.0) == pytest.approx(1e-6 / math.sqrt(10))
    assert spot(FREQS, density, 37.0) == pytest.approx(1e-6 / math.sqrt(37))


def test_spot_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        spot(FREQS, white(1e-6), 2e5)


# Agreement with ngspice's total

def test_agreement_in_both_directions():
    assert agrees(1.01e-5, 1e-5)
    assert agrees(0.99e-5, 1e-5)
    assert not agrees(1.03e-5, 1e-5)
    assert not agrees(0.97e-5, 1e-5)
    assert not agrees(2e-5, 1e-5)


def test_agreement_rejects_a_missing_total():
    with pytest.raises(ValueError):
        agrees(1e-5, float("nan"))


# Operating point of the noise run

def figures(prefix, vref=0.2077, vcore=0.2068, vb=0.2104, vreg=0.5372):
    return {f"{prefix}_vref": vref, f"{prefix}_vcore": vcore, f"{prefix}_vb": vb, f"{prefix}_vreg": vreg}


def test_point_difference_is_the_largest_node():
    assert check_point(figures("op"), figures("noise", vb=0.2104 + 40e-6, vreg=0.5372 - 60e-6)) \
        == pytest.approx(60e-6)
    assert check_point(figures("op", vb=0.2104 + 60e-6), figures("noise", vreg=0.5372 - 40e-6)) \
        == pytest.approx(60e-6)


def test_point_far_from_the_operating_point_fails():
    # the pseudo-transient point that a zero-resistance buffer gave at tt
    with pytest.raises(SimulationError):
        check_point(figures("op"), figures("noise", vref=0.3923, vcore=0.3881, vb=0.3844, vreg=0.6930))
    with pytest.raises(SimulationError):
        check_point(figures("op"), figures("noise", vreg=0.5372 - 0.2e-3))


def test_point_with_a_missing_node_fails():
    partial = figures("noise")
    del partial["noise_vb"]
    with pytest.raises(SimulationError):
        check_point(figures("op"), partial)


# Decks and netlists

def test_noise_deck_uses_the_sparse_solver_and_the_supply_as_input():
    text = noise.deck(Path("h.spice"), Path("n.spice"), Path("/root"), 6, "s.txt")
    assert ".options sparse keepopinfo" in text
    assert "alter vsup ac = 1" in text
    assert "noise v(vref) vsup dec 20 0.1 100000" in text
    assert "noise v(vref) vsup dec 20 0.1 10" in text
    assert ".param bit0=0 bit1=1 bit2=1" in text


def test_noise_netlist_touches_the_buffer_alone(tmp_path):
    source = tmp_path / "ip.spice"
    source.write_text("\n".join([
        ".subckt swaref_core vdd vss",
        "xc1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1 nrd=0 nrs=0",
        ".ends swaref_core",
        ".subckt swaref_buffer vdd vin vfb vout kick vss",
        "xm1 mirror vin tail tail sky130_fd_pr__pfet_01v8 w=40 l=1.5 nrd=0 nrs=0",
        "xm7 sink vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 NRD=0 NRS=0",
        "xm9 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2",
        ".ends swaref_buffer",
    ]) + "\n")
    adapted = tmp_path / "noise.spice"
    assert noise.noise_netlist(source, adapted) == 2
    lines = adapted.read_text().splitlines()
    assert lines[1].endswith("nrd=0 nrs=0")
    assert lines[4] == "xm1 mirror vin tail tail sky130_fd_pr__pfet_01v8 w=40 l=1.5"
    assert lines[5] == "xm7 sink vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2"
    assert lines[6] == "xm9 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2"
