* swaref p-type 2T output stage with its 3-bit TC trim
.subckt swaref_ptype vreg vb vcore trim0 trim1 trim2 vdd vss

* M9 source, lvt at VGS = 0, 4 x 100 um
* The width sets the PTAT term against M8 and lands the zero-TC point near
* code 3 at tt. L = 0.5 as for M7.
xm9a vreg vcore vcore vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xm9b vreg vcore vcore vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xm9c vreg vcore vcore vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xm9d vreg vcore vcore vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xm9e vreg vcore vcore vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

* M8 load, 4 units in the well at vb, each two strings of three 0.42/0.25
* L = 0.25 puts the pMOS onset where the zero-TC VCORE lands near 210 mV,
* and a unit of six devices has about 0.4 times the spread of one. Three in
* series rather than two hold the zero-TC code where one device had it,
* because a stack of two adds a CTAT part of about 40 uV/K.
* Four units against seven trim units give the range to trim every corner.
xm8a1 m8as1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xm8a2 m8as1b vss m8as1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xm8a3 vss vss m8as1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xm8a4 m8as2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xm8a5 m8as2b vss m8as2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xm8a6 vss vss m8as2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xm8b1 m8bs1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xm8b2 m8bs1b vss m8bs1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xm8b3 vss vss m8bs1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xm8b4 m8bs2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xm8b5 m8bs2b vss m8bs2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xm8b6 vss vss m8bs2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xm8c1 m8cs1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xm8c2 m8cs1b vss m8cs1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xm8c3 vss vss m8cs1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xm8c4 m8cs2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xm8c5 m8cs2b vss m8cs2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xm8c6 vss vss m8cs2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xm8d1 m8ds1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xm8d2 m8ds1b vss m8ds1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xm8d3 vss vss m8ds1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xm8d4 m8ds2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xm8d5 m8ds2b vss m8ds2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xm8d6 vss vss m8ds2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67

* Trim units, seven copies of the M8 unit switched as a thermometer code
* Code c selects units 1 to c, so each step of the code adds one more unit
* in every part and the codes stay monotonic whatever the units' mismatch.
* Only the device at vss is switched. An unselected string then keeps its
* inner nodes at vcore through the two devices above, where two off devices
* would leave them floating and the operating point unsolvable at 0 C.
xu1a u1s1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu1b u1s1b vss u1s1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu1c vss gate1 u1s1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu1d u1s2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu1e u1s2b vss u1s2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu1f vss gate1 u1s2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu2a u2s1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu2b u2s1b vss u2s1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu2c vss gate2 u2s1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu2d u2s2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu2e u2s2b vss u2s2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu2f vss gate2 u2s2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu3a u3s1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu3b u3s1b vss u3s1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu3c vss gate3 u3s1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu3d u3s2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu3e u3s2b vss u3s2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu3f vss gate3 u3s2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu4a u4s1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu4b u4s1b vss u4s1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu4c vss gate4 u4s1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu4d u4s2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu4e u4s2b vss u4s2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu4f vss gate4 u4s2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu5a u5s1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu5b u5s1b vss u5s1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu5c vss gate5 u5s1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu5d u5s2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu5e u5s2b vss u5s2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu5f vss gate5 u5s2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu6a u6s1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu6b u6s1b vss u6s1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu6c vss gate6 u6s1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu6d u6s2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu6e u6s2b vss u6s2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu6f vss gate6 u6s2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu7a u7s1a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu7b u7s1b vss u7s1a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu7c vss gate7 u7s1b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67
xu7d u7s2a vss vcore vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.1218 pd=0.67 ps=1.42
xu7e u7s2b vss u7s2a vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xu7f vss gate7 u7s2b vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0525 pd=1.42 ps=0.67

* Gate switches
* A selected unit's gate goes to vss, an unselected one to vreg. Both
* switches are nfet_01v8 with the full supply as gate drive, so the off gate
* stays within millivolts of vreg (an inverter on vreg could not hold it).
xs1l gate1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1h vreg off1 gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2l gate2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2h vreg off2 gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3l gate3 on3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3h vreg off3 gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4l gate4 on4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4h vreg off4 gate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5l gate5 on5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5h vreg off5 gate5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6l gate6 on6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6h vreg off6 gate6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7l gate7 on7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7h vreg off7 gate7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Thermometer decoder on vdd
* NAND gates only, at minimum size and L = 0.5, so it draws only leakage.
* A node between two series pfets that are both off holds too little
* conductance for the operating point to settle, and a NOR-style decoder
* lost it at codes 3, 6 and 7. Series nfets leak enough.
* on<k> is high while unit k is selected, off<k> is its complement.
* pin inverters
xb0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 1: code 1 and up
xd1p0 on1 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p1 on1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p2 on1 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n0 on1 trimb0 d1s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n1 d1s0 trimb1 d1s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n2 d1s1 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n off1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 2: code 2 and up
xd2p0 on2 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p1 on2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n0 on2 trimb1 d2s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n1 d2s0 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p off2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n off2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 3: code 3 and up, trim2 or (trim1 and trim0)
xe3p0 notboth3 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3p1 notboth3 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3n0 notboth3 trim1 e3s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3n1 e3s0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3p0 on3 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3p1 on3 notboth3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3n0 on3 trimb2 d3s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3n1 d3s0 notboth3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p off3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3n off3 on3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 4: code 4 and up
xd4p off4 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4n off4 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4n on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 5: code 5 and up, trim2 and (trim1 or trim0)
xe5p0 either5 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe5p1 either5 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe5n0 either5 trimb1 e5s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe5n1 e5s0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5p0 off5 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5p1 off5 either5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5n0 off5 trim2 d5s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5n1 d5s0 either5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5p on5 off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5n on5 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 6: code 6 and up
xd6p0 off6 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6p1 off6 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6n0 off6 trim2 d6s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6n1 d6s0 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6p on6 off6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6n on6 off6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 7: code 7
xd7p0 off7 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7p1 off7 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7p2 off7 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7n0 off7 trim2 d7s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7n1 d7s0 trim1 d7s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7n2 d7s1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi7p on7 off7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi7n on7 off7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends swaref_ptype
