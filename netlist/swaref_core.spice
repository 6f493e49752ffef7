* swaref core: pre-regulator, both 2T stages and the start-up kick
.subckt swaref_core vdd vreg vb vcore kick vg trim0 trim1 trim2 vss
xprereg vdd vreg kick vg x vss swaref_prereg
xntype vreg vb vss swaref_ntype
xptype vreg vb vcore trim0 trim1 trim2 vdd vss swaref_ptype
xstartup vdd vreg vb vcore kick vg x vss swaref_startup
.ends swaref_core
