swaref operating point at the nominal trim code
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

* code 4 (100), the middle of the trim range
.param bit0=0 bit1=0 bit2=1
.include trim_fixture.sp

.control
op
let vref_mv = v(vref) * 1000
let vcore_mv = v(xdut.vcore) * 1000
let buffer_error_mv = abs(v(vref) - v(xdut.vcore)) * 1000
let vb_mv = v(xdut.vb) * 1000
let vreg_mv = v(xdut.vreg) * 1000

* units 5 to 7 are off, so their gates must sit at vreg
let off5 = abs(v(xdut.vreg) - v(xdut.xcore.xptype_gate5))
let off6 = abs(v(xdut.vreg) - v(xdut.xcore.xptype_gate6))
let off7 = abs(v(xdut.vreg) - v(xdut.xcore.xptype_gate7))
let off_gate_mv = max(max(off5, off6), off7) * 1000

echo "vref_mv = $&vref_mv"
echo "buffer_error_mv = $&buffer_error_mv"
echo "vcore_mv = $&vcore_mv"
echo "vb_mv = $&vb_mv"
echo "vreg_mv = $&vreg_mv"
echo "off_gate_mv = $&off_gate_mv"
.endc
.end
