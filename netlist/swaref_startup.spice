* swaref start-up kick, latched off once the core is up
.subckt swaref_startup vdd vreg vb vcore kick vss

* Kick node, lifted by the supply ramp
* The MOS capacitor couples the ramp onto kick, which holds hold at vss
* through the inverter while the kick devices lift the core nodes. At 8/8
* kick still rises above 0.8 V with 30 fF more on it, which leaves room for
* the buffer's start-up device.
xcap vdd kick vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Latch
* Once vb is up the lvt leaker pulls kick down, the inverter raises hold, and
* the clamp then holds kick at vss with the full supply on its gate. A later
* supply rise couples about 20 nA onto kick for 10 us, which the clamp sinks
* within 0.3 mV, so the kick fires once per power-up. Neither state has
* a DC path. The capacitor on hold keeps it low while the ramp couples the
* pfet's drain junction upward.
xleak kick vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp hold kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn hold kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhc vss hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp kick hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick devices
xk1 vdd kick vreg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 vreg kick vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 vreg kick vcore vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends swaref_startup
