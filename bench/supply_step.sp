swaref VREF after a supply drop from 1.95 V to {vdd} in 10 us
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

vsup vsup 0 dc 1.95 pwl(0 1.95 1m 1.95 1.01m {vdd})
rsup vsup vdd 10
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 dc 1.95 pwl(0 1.95 1m 1.95 1.01m {vdd})
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
cload vref 0 5p
xdut vdd vref trim0 trim1 trim2 0 swaref
.nodeset v(xdut.vreg)=0.5 v(xdut.vb)=0.2 v(xdut.vcore)=0.2 v(vref)=0.2

.control
tran 20u 31m
meas tran vref_before find v(vref) at=0.9m
meas tran vref_low min v(vref) from=1m to=31m
meas tran vref_high max v(vref) from=1m to=31m
meas tran vreg_low min v(xdut.vreg) from=1m to=31m
let step_dev_pct = max(vref_before - vref_low, vref_high - vref_before) / vref_before * 100
let vreg_drop_mv = (v(xdut.vreg)[0] - vreg_low) * 1000
echo "step_dev_pct = $&step_dev_pct"
echo "vreg_drop_mv = $&vreg_drop_mv"
.endc
