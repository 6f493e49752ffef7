swaref supply power after settling
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param bit0=0 bit1=0 bit2=1
.include trim_fixture.sp

.control
* Take the current from a transient, because an operating point that fails
* quietly becomes a transient one and can report any current.
tran 50u 10m
meas tran supply_a avg i(vsup) from=5m to=10m
meas tran supply_v avg v(vsup) from=5m to=10m
let power_nw = -supply_a * supply_v * 1e9
echo "power_nw = $&power_nw"
.endc
.end
