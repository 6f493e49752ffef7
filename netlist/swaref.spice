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
* LVS of the core cannot match a kit diode, so it is placed here. The area is
* the drawn estimate: 14 fingers of 100 um at a 0.79 um pitch, the cascode
* beside them and the p-well tap give about 23 x 103 um, and the n-well ring
* on the edge brings the deep n-well to about 28 x 108 um.
xdnw vss vreg sky130_fd_pr__model__parasitic__diode_ps2dn area=3020 perim=272
.ends swaref
