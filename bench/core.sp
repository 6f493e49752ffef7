swaref core output on its own, at trim code 3, loaded by the buffer
.include ../netlist/swaref_core.spice
.include ../netlist/swaref_buffer.spice

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 10

* code 3 (011)
vbit0 drive0 0 {vdd}
vbit1 drive1 0 {vdd}
vbit2 drive2 0 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k

xcore vdd vreg vb vcore kick vg trim0 trim1 trim2 0 swaref_core
xbuffer vdd vcore vref vref kick 0 swaref_buffer
cload vref 0 5p

* Newton starting point near the working point, as in the trim fixture
.nodeset v(vreg)=0.5 v(vb)=0.2 v(vcore)=0.2 v(vref)=0.2

.control
op
let vcore_mv = v(vcore) * 1000
let vb_mv = v(vb) * 1000
let vreg_mv = v(vreg) * 1000
echo "vcore_mv = $&vcore_mv"
echo "vb_mv = $&vb_mv"
echo "vreg_mv = $&vreg_mv"
.endc
.end
