* Deep n-well junctions to the substrate, beside the swaref instance xdut
* LVS cannot match a kit diode, so they sit here rather than in the netlist.
* Areas and perimeters are the drawn ones that make layout prints. vreg and vg
* are nets of swaref itself, so the names hold for the schematic and for an
* extraction alike.
xdnw_vreg 0 xdut.vreg sky130_fd_pr__model__parasitic__diode_ps2dn area=2939.8 perim=271.8
xdnw_vg 0 xdut.vg sky130_fd_pr__model__parasitic__diode_ps2dn area=87.3 perim=38.6
