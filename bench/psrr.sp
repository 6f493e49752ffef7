swaref supply rejection at 100 Hz into 5 pF
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 10
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 {vdd}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
cload vref 0 5p
xdut vdd vref trim0 trim1 trim2 0 swaref

* Newton starting point near the working point. Without it the operating
* point at fs, 0 C and 1.4 V fails every stepping method and ngspice falls
* back to a pseudo-transient solution with the core off.
.nodeset v(xdut.vreg)=0.5 v(xdut.vb)=0.2 v(xdut.vcore)=0.2 v(vref)=0.2

.control
ac dec 10 10 10k
meas ac gain_db find vdb(vref) at=100
let psrr_db = -gain_db
echo "psrr_db = $&psrr_db"
.endc
.end
