* swaref in its trim search fixture

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 10

* trim pins
vbit0 drive0 0 {bit0*vdd}
vbit1 drive1 0 {bit1*vdd}
vbit2 drive2 0 {bit2*vdd}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k

* output load
cload vref 0 5p

xdut vdd vref trim0 trim1 trim2 0 swaref
.include deep_wells.sp

* Newton starting point near the working point. Without it the operating
* point at fs, 0 C and 1.4 V fails every stepping method and ngspice falls
* back to a pseudo-transient solution with the core off.
.nodeset v(xdut.vreg)=0.5 v(xdut.vb)=0.2 v(xdut.vcore)=0.2 v(vref)=0.2

* vg's source and diode carry femtoamps when cold, within a few times gmin,
* and without a start near its working level the operating point at ss,
* 0 C fell back to a pseudo-transient solution
.nodeset v(xdut.vg)=1.0
