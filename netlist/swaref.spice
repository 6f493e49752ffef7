* swaref: core, follower buffer and estimated wire loads
.subckt swaref vdd vref trim0 trim1 trim2 vss
xcore vdd vreg vb vcore kick trim0 trim1 trim2 vss swaref_core
xbuffer vdd vcore vref vref kick vss swaref_buffer

* Estimated wire loads from the core to the buffer; those inside the core
* come from its extraction
cvcore vcore vss 30f
cvref vref vss 20f
ckick kick vss 10f

* Deep n-well of M1 to the substrate, for its leakage and capacitance
* LVS of the core cannot match a kit diode, so it is placed here, with the
* drawn area and perimeter of the deep n-well (27.00 x 108.88 um, make layout).
* The second deep n-well, under the cascode's gate source, sits on vg inside
* the core and has no port here, so its diode (87 um2) is not placed.
xdnw vss vreg sky130_fd_pr__model__parasitic__diode_ps2dn area=2939.8 perim=271.8
.ends swaref
