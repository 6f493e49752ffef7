swaref operating point again with gmin and abstol 1000 times smaller
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param bit0=0 bit1=0 bit2=1
.include trim_fixture.sp

.control
op
let node = v(vref)
set vref_a = "$&node"
let node = v(xdut.vcore)
set vcore_a = "$&node"
let node = v(xdut.vb)
set vb_a = "$&node"
let node = v(xdut.vreg)
set vreg_a = "$&node"

option gmin=1e-20 abstol=1e-20
op
let moved = max(abs(v(vref) - $vref_a), abs(v(xdut.vcore) - $vcore_a))
let moved = max(moved, max(abs(v(xdut.vb) - $vb_a), abs(v(xdut.vreg) - $vreg_a)))
let moved_mv = moved * 1000
echo "moved_mv = $&moved_mv"
.endc
.end
