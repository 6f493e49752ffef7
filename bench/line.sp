swaref line sensitivity over 1.4 to 1.95 V
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param bit0=0 bit1=0 bit2=1
.include trim_fixture.sp

.control
* 12 supply points, 1.4 to 1.95 V
dc vsup 1.4 1.951 0.05
wrdata line.txt v(vref) v(xdut.vreg)
.endc
.end
