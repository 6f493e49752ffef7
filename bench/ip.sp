swaref drawn as one cell, code 3 into 5 pF, from a 10 us supply ramp

* supply and trim pins ramp together, code 3 (011)
vsup vsup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsup vdd 10
vbit0 drive0 0 dc {vdd} pwl(0 0 10u {vdd})
vbit1 drive1 0 dc {vdd} pwl(0 0 10u {vdd})
vbit2 drive2 0 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
cload vref 0 5p
xdut vdd vref trim0 trim1 trim2 0 swaref
.include deep_wells.sp

.control
* The transient starts from its own operating point at t = 0, with the
* supply at 0 V, so the kick fires as at power-up
tran 100u 100m
meas tran vref_end find v(vref) at=100m
meas tran vref_early find v(vref) at=80m
let vref_mv = vref_end * 1000
let drift_mv = (vref_end - vref_early) * 1000
echo "vref_mv = $&vref_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
