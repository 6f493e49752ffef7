swaref VREF through a supply dip from {vdd} to 1.4 V and back, 10 us edges
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

* 1 ms at the bottom, long enough for the core's nodes to start recovering
vsup vsup 0 dc {vdd} pwl(0 {vdd} 1m {vdd} 1.01m 1.4 2.01m 1.4 2.02m {vdd})
.include step_fixture.sp

.control
tran 20u 32.02m
wrdata step.txt v(vsup) v(vref) v(xdut.vcore) v(xdut.vreg) v(xdut.xbuffer.tail) v(xdut.kick)
.endc
.end
