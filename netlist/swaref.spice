* swaref: core, follower buffer and estimated wire loads
.subckt swaref vdd vref trim0 trim1 trim2 vss
xcore vdd vreg vb vcore kick trim0 trim1 trim2 vss swaref_core
xbuffer vdd vcore vref vref kick vss swaref_buffer

* Estimated wire loads from the core to the buffer; those inside the core
* come from its extraction
cvcore vcore vss 30f
cvref vref vss 20f
.ends swaref
