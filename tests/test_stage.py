from pathlib import Path

import pytest

from swaref import stage

CORE = """
.subckt swaref_core vdd vreg vb vcore kick vss
xntype vreg vb vss swaref_ntype
xptype vreg vb vcore vss swaref_ptype
.ends swaref_core
.subckt swaref_ntype vreg vb vss
xm7a vreg vb vb vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5
xm7b vreg vb vb vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5
xm6a vb vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16
.ends swaref_ntype
.subckt swaref_ptype vreg well out vss
xm9 vreg out out vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5
xm8 vss vss out well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends swaref_ptype
"""


def write(tmp_path, text):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "swaref_core.spice").write_text(text)
    return tmp_path


def lines_of(tmp_path, node, name):
    return "\n".join(stage.stage_lines(stage.core_devices(tmp_path), node, name))


def test_ports_map_to_core_nets(tmp_path):
    devices = {path: nets for path, _, nets in stage.core_devices(write(tmp_path, CORE))}
    assert devices["xptype.xm8"] == {"d": "vss", "g": "vss", "s": "vcore", "b": "vb"}
    assert devices["xntype.xm6a"]["d"] == "vb"


def test_channel_sums_every_source_on_the_node(tmp_path):
    text = lines_of(write(tmp_path, CORE), "vb", "ntype")
    channel = text.splitlines()[0]
    assert channel.count("[id]") == 2
    assert "xntype.xm7a" in channel and "xntype.xm7b" in channel and "xm6a" not in channel


def test_junctions_count_drains_sources_and_wells(tmp_path):
    leak = lines_of(write(tmp_path, CORE), "vb", "ntype").splitlines()[1]
    # two M7 sources, M6's drain, and both junctions of the load in the well on vb
    assert leak.count("abs(") == 5
    assert "xptype.xm8.msky130_fd_pr__pfet_01v8[ibd]" in leak
    assert "xptype.xm8.msky130_fd_pr__pfet_01v8[ibs]" in leak
    assert "xntype.xm6a.msky130_fd_pr__nfet_01v8[ibd]" in leak
    assert "xm6a.msky130_fd_pr__nfet_01v8[ibs]" not in leak


def test_a_stage_without_its_source_fails(tmp_path):
    write(tmp_path, CORE.replace("xm9 vreg out out", "xm9 vdd out out"))
    with pytest.raises(ValueError, match="no VGS = 0 source"):
        lines_of(tmp_path, "vcore", "ptype")


@pytest.mark.parametrize("old, new", [
    ("xntype vreg vb vss swaref_ntype", "xntype vreg vb swaref_ntype"),
    ("xntype vreg vb vss swaref_ntype", "xntype vreg vb vss swaref_nmos"),
    ("sky130_fd_pr__nfet_01v8 w=0.42 l=16", "nfet_ideal w=0.42 l=16"),
    (".subckt swaref_core", ".subckt swaref_top"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new):
    assert old in CORE
    with pytest.raises(ValueError):
        stage.core_devices(write(tmp_path, CORE.replace(old, new)))


def test_the_deck_takes_the_core_from_its_schematic(tmp_path):
    write(tmp_path, CORE)
    text = stage.deck(tmp_path / "header.spice", tmp_path / "others.spice", tmp_path)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [str(tmp_path / "header.spice"), str(tmp_path / "others.spice")]
    assert [Path(path).stem for path in includes[2:-1]] == list(stage.CORE_BLOCKS) + ["swaref"]
    assert Path(includes[-1]).name == "trim_fixture.sp"
