* swaref pre-regulator: lvt VGS = 0 source over a stacked nfet_01v8 diode
.subckt swaref_prereg vdd vreg vss

* M1 source, a self-cascode of 3600 um over 1200 um, L = 0.5
* The p-well sits in a deep n-well with the body tied to vreg, because with the
* body at vss the 0.5 V of source bias cuts the current per um about tenfold.
* The wide upper part holds the lower part's drain about 45 mV above vreg, so
* the current moves about 3% over 1.4 to 1.95 V against 10% for one long device.
* Widths of 7 to 1010 um share one model bin, so the 900 um and 600 um devices
* behave as their 100 um fingers will.
xm1t0 vdd vreg m1mid vreg sky130_fd_pr__nfet_01v8_lvt w=900 l=0.5 ad=261 as=261 pd=1800.6 ps=1800.6
xm1t1 vdd vreg m1mid vreg sky130_fd_pr__nfet_01v8_lvt w=900 l=0.5 ad=261 as=261 pd=1800.6 ps=1800.6
xm1t2 vdd vreg m1mid vreg sky130_fd_pr__nfet_01v8_lvt w=900 l=0.5 ad=261 as=261 pd=1800.6 ps=1800.6
xm1t3 vdd vreg m1mid vreg sky130_fd_pr__nfet_01v8_lvt w=900 l=0.5 ad=261 as=261 pd=1800.6 ps=1800.6
xm1b0 m1mid vreg vreg vreg sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 ad=174 as=174 pd=1200.6 ps=1200.6
xm1b1 m1mid vreg vreg vreg sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 ad=174 as=174 pd=1200.6 ps=1200.6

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
.ends swaref_prereg
