* swaref output buffer, a pMOS-input 5T OTA follower (vfb is tied to vout one level up)
.subckt swaref_buffer vdd vin vfb vout kick vss

* nrd = nrs = 0 on every device
* The kit's default of 0.14/w puts 0.1 to 120 ohm in series with each device
* on a node of its own. With abstol near 1e-16 such a node needs a voltage
* resolution finer than double precision, and transients stall on picosecond
* steps. At these currents the resistance is worth nanovolts.

* Input pair in its own n-well, tied to the common source
* Drawn as four 20 um fingers in the order xm1 xm2 xm2 xm1 on one diffusion.
* xm1 has the two outer drain strips and the fingers share the rest, so the
* junctions here are the drawn ones.
* 40/1.5 holds the offset under mismatch to about 1.1 mV sigma. A wider or
* shorter pair lowers the tail and with it xm3's drain, which bends the
* error against temperature at fs, 70 C.
xm1 mirror vin tail tail sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=5.8 pd=81.16 ps=40.58 nrd=0 nrs=0
xm2 vout vfb tail tail sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0

* Mirror load
xm3 diode mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
xm4 vout mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0

* Diode-side cascode
* xm4 has VDS = vout, which falls to 100 mV, while a plain diode would hold
* xm3 at its VGS of 0.4 to 0.5 V. The long cascode gated from the tail drops
* xm3's drain to about vin + 0.08 to 0.16 V. The error follows that gap, so
* the width sets the error's slope against temperature: 3/20 keeps it within
* about 0.2 mV over 0 to 70 C at every corner. Keep it to one device. A longer
* stack takes xm3 into triode at 70 C and low vin, which bends the output
* against temperature by more than the trim can take.
xm3c mirror tail diode vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0

* Tail, six short devices in series
* The inner strips are 0.21 um wide and each is shared by two devices, as drawn.
* The tail runs at the VSG of a long diode. A pfet_01v8 of L = 0.18 has an
* onset 0.4 to 0.5 V below one of L = 8, and the current ratio that this gap
* makes falls as the thermal voltage grows, so the tail grows about 16 times
* from 0 to 70 C at tt against about 70 times for the VGS = 0 sink. In series
* the short devices keep their low onset while their DIBL drops to a few
* percent over the supply range.
xm5_1 tail1 bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.105 as=0.29 pd=1.21 ps=2.58 nrd=0 nrs=0
xm5_2 tail2 bias tail1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.105 as=0.105 pd=1.21 ps=1.21 nrd=0 nrs=0
xm5_3 tail3 bias tail2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.105 as=0.105 pd=1.21 ps=1.21 nrd=0 nrs=0
xm5_4 tail4 bias tail3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.105 as=0.105 pd=1.21 ps=1.21 nrd=0 nrs=0
xm5_5 tail5 bias tail4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.105 as=0.105 pd=1.21 ps=1.21 nrd=0 nrs=0
xm5_6 tail bias tail5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.105 pd=2.58 ps=1.21 nrd=0 nrs=0

* Bias diode
xm6 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* Bias sink, lvt at VGS = 0
* The cascode xm8 is gated from the tail, so the sink's drain sits near
* 0.55 V whatever the supply, and the sink's DIBL stays out of the tail
* current and so out of the line sensitivity.
xm8 bias tail sink vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm7 sink vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0

* Bias capacitor to vdd
* A supply step must leave the tail's VSG alone, so the bias node's
* capacitance goes to vdd. This gate gives about 440 times the node's
* capacitance to vss, and a 0.55 V step in 10 us moves the VSG by about 1.4 mV.
xm11 vdd bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0

* Start-up
* The loop of tail, xm8 and bias also has a state with no current. xm9 is an
* uncascoded sink finger, so that state is not a DC solution, and xm10 holds
* bias low while the core's kick is up during power-up, so the tail starts on
* with no capacitor to vss. Note that kick must stay at vss through later
* supply steps, because the bias node runs on picoamps when cold.
xm9 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm10 bias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
.ends swaref_buffer
