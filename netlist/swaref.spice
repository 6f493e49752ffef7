* swaref: core and follower buffer, the LVS schematic of the drawn top cell
.subckt swaref vdd vref trim0 trim1 trim2 vss
xcore vdd vreg vb vcore kick vg trim0 trim1 trim2 vss swaref_core
xbuffer vdd vcore vref vref kick vss swaref_buffer
.ends swaref
