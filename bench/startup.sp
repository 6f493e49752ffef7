swaref start-up after a 10 us supply ramp
.include ../netlist/swaref_core.spice
.include ../netlist/swaref.spice

* supply and trim pins ramp together, code 4
vsup vsup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsup vdd 10
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 dc {vdd} pwl(0 0 10u {vdd})
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
cload vref 0 5p
xdut vdd vref trim0 trim1 trim2 0 swaref
.include deep_wells.sp

* Newton starting point near the working point. Without it the operating
* point at fs, 0 C and 1.4 V fails every stepping method and ngspice falls
* back to a pseudo-transient solution with the core off.
.nodeset v(xdut.vreg)=0.5 v(xdut.vb)=0.2 v(xdut.vcore)=0.2 v(vref)=0.2

.control
* final values from an operating point at the same conditions
op
wrdata final.txt v(vref) v(xdut.vreg) v(xdut.vb) v(xdut.vcore)

* The transient starts from its own operating point at t = 0, where the
* supply is still 0 V, as at power-up. uic would take the nodeset as the
* initial state instead.
tran 20u 40m
wrdata startup.txt v(vref) v(xdut.vreg) v(xdut.vb) v(xdut.vcore)
.endc
.end
