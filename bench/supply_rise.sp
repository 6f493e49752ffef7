swaref VREF after a supply rise from 1.4 V to {vdd} in 10 us
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

vsup vsup 0 dc 1.4 pwl(0 1.4 1m 1.4 1.01m {vdd})
.include step_fixture.sp

.control
tran 20u 31.01m
wrdata step.txt v(vsup) v(vref) v(xdut.vcore) v(xdut.vreg) v(xdut.xbuffer.tail) v(xdut.kick)
.endc
.end
