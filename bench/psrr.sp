swaref supply rejection at 100 Hz into 5 pF
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

.param bit0=0 bit1=0 bit2=1
.include trim_fixture.sp

.control
alter vsup acmag=1
ac dec 10 10 10k
meas ac gain_db find vdb(vref) at=100
let psrr_db = -gain_db
echo "psrr_db = $&psrr_db"
.endc
.end
