swaref VREF after a supply dip from {vdd} below the range and back, the edges alone
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param hold=0
vsup vsup 0 dc {vdd} pwl(0 {vdd} 200u {vdd} 210u {depth} 220u {vdd})
.include dip_fixture.sp
.end
