* swaref pre-regulator: lvt VGS = 0 source over a stacked nfet_01v8 diode, behind a cascode
.subckt swaref_prereg vdd vreg kick vg x vss

* M1 source, 1400 um of lvt at L = 0.5 in two devices
* The p-well sits in a deep n-well tied to vreg, because with the body at vss
* the 0.5 V of source bias cuts the current per um about tenfold. The drain
* goes to the cascode node x, not to vdd, because the drain junction into the
* p-well (about 0.8 pF) passes any movement of the drain onto vreg. Behind
* the cascode one level is enough, and the width sets the same current as the
* self-cascode that M1 used to be. Widths of 7 to 1010 um share one model bin,
* so the 700 um devices behave as their 100 um fingers will.
xm1a x vreg vreg vreg sky130_fd_pr__nfet_01v8_lvt w=700 l=0.5 ad=203 as=203 pd=1400.6 ps=1400.6
xm1b x vreg vreg vreg sky130_fd_pr__nfet_01v8_lvt w=700 l=0.5 ad=203 as=203 pd=1400.6 ps=1400.6

* M2 diode, twenty series devices at 0.42/0.18
* Each short device keeps its halo-raised threshold, so the stack sits about
* 100 mV higher than one nfet_01v8 of the same total length would.
xm2s0 vreg vreg m2n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s1 m2n1 vreg m2n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s2 m2n2 vreg m2n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s3 m2n3 vreg m2n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s4 m2n4 vreg m2n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s5 m2n5 vreg m2n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s6 m2n6 vreg m2n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s7 m2n7 vreg m2n8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s8 m2n8 vreg m2n9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s9 m2n9 vreg m2n10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s10 m2n10 vreg m2n11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s11 m2n11 vreg m2n12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s12 m2n12 vreg m2n13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s13 m2n13 vreg m2n14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s14 m2n14 vreg m2n15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s15 m2n15 vreg m2n16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s16 m2n16 vreg m2n17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s17 m2n17 vreg m2n18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s18 m2n18 vreg m2n19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2s19 m2n19 vreg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cascode from vdd onto x
* The gate sits on vg, which barely moves with vdd, so x holds about 0.2 V
* above vreg through a supply step. The device is small and long: its drain
* junction is the only path left from vdd into the vreg p-well, and L = 8
* keeps its DIBL share of the movement of x near 3 mV in a 0.55 V step.
xmc vdd vg x vreg sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate, a small 2T of its own
* The lvt VGS = 0 source sits in a second deep n-well with its p-well at vg,
* so its drain junction lands on vg, whose capacitance is several hundred
* times larger. The pfet diode puts vg one VSG above vreg and returns the current
* to vreg.
xt vdd vg vg vg sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsg vreg vreg vg vg sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate capacitor, about 1.9 pF
* It holds vg to about 0.3% of a supply step. Its charge returns to vreg
* through the diode while vg settles from above after start-up, which keeps
* vreg above its final value, the side from which it settles fast.
xcg1 vss vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg2 vss vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg3 vss vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg4 vss vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Start-up pull-up on vg
* The source above carries femtoamps when cold, so vg is lifted to vdd while
* kick is high and settles from above.
xlp lift kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln lift kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup vg lift vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends swaref_prereg
