* swaref start-up kick, off once the core is up
.subckt swaref_startup vdd vreg vb vcore kick vss

* Kick node, lifted by the supply ramp
* The MOS capacitor couples the ramp onto kick and the kick devices pull the
* three core nodes up. The leaker watches vb, the node that comes up last, and
* discharges kick once vb passes about 0.35 V. In steady state vb keeps the
* leaker on, so kick sits at vss with no DC path, and a later supply drop only
* pushes it further off.
xcap vdd kick vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak kick vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick devices
xk1 vdd kick vreg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 vreg kick vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 vreg kick vcore vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends swaref_startup
