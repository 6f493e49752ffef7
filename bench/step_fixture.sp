* swaref on a stepping supply, code 4
* The trim pins come from the fuse register on the same supply, so bit 2
* follows the supply through the step.
rsup vsup vdd 10
vbit0 drive0 0 0
vbit1 drive1 0 0
ebit2 drive2 0 vsup 0 1
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
cload vref 0 5p
xdut vdd vref trim0 trim1 trim2 0 swaref
.include deep_wells.sp
.nodeset v(xdut.vreg)=0.5 v(xdut.vb)=0.2 v(xdut.vcore)=0.2 v(vref)=0.2
