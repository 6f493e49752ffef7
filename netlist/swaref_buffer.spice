* swaref output buffer, a pMOS-input 5T OTA (vfb is tied to vout one level up)
.subckt swaref_buffer vdd vin vfb vout vss

* nrd = nrs = 0 on every device
* The kit's default of 0.14/w puts 0.1 to 120 ohm of contact resistance
* in series with each device, on its own node. With abstol = 1e-16 such a node
* needs a voltage resolution finer than double precision, and transients then
* stall on picosecond steps. At these currents the resistance is worth
* nanovolts.

* Input pair in its own n-well, tied to the common source
* W/L = 20 keeps VSG near 0.7 V at ss and 0 C. The area is held to 20 um2
* (offset sigma about 2 mV) because the gate-to-well capacitance couples
* the tail swing onto vin, and vin is the core's high-impedance output.
xm1 mirror vin tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0
xm2 vout vfb tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0

* Mirror load
* L = 8 for the gain, which the mirror's output resistance sets. W = 4 keeps
* the mirror node under 270 fF, so its pole stays far above the unity-gain
* frequency.
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
xm4 vout mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0

* Tail, 30 copies of the bias diode
* Separate instances, because one fingered pfet of the same total width is
* binned by its total width and misses the ratio of 30 by up to 47%.
xm5_01 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_02 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_03 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_04 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_05 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_06 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_07 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_08 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_09 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_10 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_11 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_12 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_13 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_14 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_15 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_16 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_17 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_18 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_19 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_20 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_21 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_22 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_23 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_24 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_25 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_26 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_27 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_28 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_29 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
xm5_30 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0

* Bias diode
xm6 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0

* Bias sink, lvt at VGS = 0, two halves of 32 fingers of 20 um
* Together they sink 0.37 nA at tt, so the tail carries 11.3 nA.
* L = 2 because the sink's rise over 1.4 to 1.95 V is nearly all of the
* buffer's line error, and it is 17% here against 23% at L = 0.5. The sink's
* drain capacitance holds bias low through the supply ramp, so the tail
* starts high and vout slews fast. Two instances, because the lvt bins stop
* at W = 1010 um.
xm7a bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=640 l=2 nf=32 ad=92.8 as=98.6 pd=649.28 ps=689.86 nrd=0 nrs=0
xm7b bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=640 l=2 nf=32 ad=92.8 as=98.6 pd=649.28 ps=689.86 nrd=0 nrs=0
.ends swaref_buffer
