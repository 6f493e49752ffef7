* swaref start-up kick and monitor of the pre-regulator's cascode
.subckt swaref_startup vdd vreg vb vcore kick vg x vss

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
* within 3.5 mV. Neither state has a DC path. The capacitor on hold
* keeps it low while the ramp couples the pfet's drain junction upward.
xleak kick vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp hold kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn hold kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhc vss hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp kick hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch clear in a deep dip
* hold also discharges into a falling supply through an lvt diode, so that a
* dip to a few hundred millivolts clears the latch and the kick fires on the
* return. Otherwise hold stays a junction drop above vdd, the clamp holds
* kick down, and the buffer's bias node, which lost its charge, recovers on
* picoamps. In range hold sits at vdd and the diode is off.
* On the return kick and hold race. The ramp couples kick up while the
* inverter's pfet recharges hold and with it the clamp. The long pfet slows
* hold, the long clamp gives way to kick at a higher hold, and the 4 um diode
* brings hold closer to the supply. None of the three alone moved the clear.
xhd1 hold hold vdd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd2 hold hold vdd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick devices
xk1 vdd kick vreg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 vreg kick vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 vreg kick vcore vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Comparator on the cascode's headroom, x against vreg
* x - vreg is M1's drain-source voltage, 140 to 300 mV in range. One device on
* x against twelve on vreg tips once it falls to n VT ln 12 (80 to 100 mV).
* vreg holds through a dip while x follows vg down, so the trip fires as soon
* as the supply is back. Only gates touch x and vreg. The tail is 400 um of
* VGS = 0 lvt, about 12 pA at the cold corners and 0.2 nA at tt, 27 C. Near
* the trip level only a fraction of it is left to pull sense down, and at
* 200 um the extracted core's sense node took 15 ms to reach the inverter
* at fs, 0 C.
xpx mirror x common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr1 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr3 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr4 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr5 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr6 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr7 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr8 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr9 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr10 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr11 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr12 sense vreg common vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail2 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail3 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail4 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail5 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail6 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail7 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail8 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail9 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail10 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail11 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail12 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail13 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail14 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail15 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail16 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail17 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail18 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail19 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail20 common vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Mirror onto sense
* With the gates at x and vreg the common node sits near 0.3 V, which leaves
* the pfet diode its headroom at 1.4 V.
xmd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo sense mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Trip, high while the headroom is short
* Short gates, because their capacitance is most of what the comparator
* moves on sense.
xtp trip sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn trip sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Re-lift of vg, a mirrored current
* A full-strength pull-up would run vg to vdd long before the comparator can
* clear, so the re-lift is 40 times a VGS = 0 reference that flows only while
* tripped. vg then rises about as fast as the comparator follows it, at every
* temperature. The lift device is narrow because its drain junction is the
* monitor's whole DC load on vg.
xref1 refmid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref2 refmid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref3 refmid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref4 refmid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xon bias trip refmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff bias trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlift vg bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends swaref_startup
