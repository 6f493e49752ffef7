swaref VREF after a supply dip from {vdd} below the range and back, 1 ms at the bottom
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param hold=1m
vsup vsup 0 dc {vdd} pwl(0 {vdd} 200u {vdd} 210u {depth} {210u+hold} {depth} {220u+hold} {vdd})
.include dip_fixture.sp
.end
