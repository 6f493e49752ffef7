* swaref: core, follower buffer and estimated wire loads
.subckt swaref vdd vref trim0 trim1 trim2 vss
xcore vdd vreg vb vcore kick trim0 trim1 trim2 vss swaref_core
xbuffer vdd vcore vref vref kick vss swaref_buffer

* Estimated wire loads until the core is drawn
* vb carries the n-well of M8 and the trim units (about 40 um2 of well).
cvreg vreg vss 50f
cvb vb vss 40f
cvcore vcore vss 30f
cvref vref vss 20f
.ends swaref
