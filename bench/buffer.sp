swaref buffer alone, a follower into 5 pF with its input forced to {vin}
.include ../netlist/swaref_buffer.spice

* Supply ramp, with kick up through power-up as the core gives it
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vkick drivekick 0 dc 0 pwl(0 0 10u {vdd} 200u {vdd} 210u 0)
rkick drivekick kick 1k
vforce drivein 0 {vin}
rin drivein vin 1k
xdut vdd vin vout vout kick 0 swaref_buffer
cload vout 0 5p

.control
tran 100u 400m
meas tran vout_end find v(vout) at=400m
meas tran vout_early find v(vout) at=300m
meas tran vin_end find v(vin) at=400m
let error_mv = abs(vout_end - vin_end) * 1000
let drift_mv = (vout_end - vout_early) * 1000
echo "error_mv = $&error_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
