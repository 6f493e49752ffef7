from swaref import monitor, stage

CORE = """
.subckt swaref_core vdd vreg kick vg x vss
xprereg vdd vreg kick vg x vss swaref_prereg
xstartup vdd vreg kick vg x vss swaref_startup
.ends swaref_core
.subckt swaref_prereg vdd vreg kick vg x vss
xt vdd vg vg vg sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
xmc vdd vg x vreg sky130_fd_pr__nfet_01v8_lvt w=2 l=8
.ends swaref_prereg
.subckt swaref_startup vdd vreg kick vg x vss
xcap vdd kick vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8
xpx mirror x common vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
xlift vg bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xsense out vg common vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends swaref_startup
"""


def devices_of(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "swaref_core.spice").write_text(CORE)
    return stage.core_devices(tmp_path)


def test_supply_current_leaves_out_capacitors_and_other_blocks(tmp_path):
    terms = " ".join(monitor.supply_terms(devices_of(tmp_path)))
    assert "xstartup.xmd" in terms and "xstartup.xlift" in terms
    assert "xcap" not in terms and "xprereg" not in terms


def test_load_counts_drains_junctions_and_gates_on_vg(tmp_path):
    terms = monitor.load_terms(devices_of(tmp_path))
    assert "abs(@m.xdut.xcore.xstartup.xlift.msky130_fd_pr__pfet_01v8[id])" in terms
    assert "abs(@m.xdut.xcore.xstartup.xlift.msky130_fd_pr__pfet_01v8[ibd])" in terms
    assert sum("xstartup.xsense" in term for term in terms) == 3
    assert not any("xprereg" in term or "xpx" in term for term in terms)


def test_deck_takes_the_core_from_its_block_files(tmp_path):
    devices_of(tmp_path)
    text = monitor.deck("header.spice", "others.spice", tmp_path)
    assert f"{tmp_path / 'netlist' / 'swaref_startup'}.spice" in text
    assert 'echo "vg_load_fa = $&vg_load_fa"' in text
