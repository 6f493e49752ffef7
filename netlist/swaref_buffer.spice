* swaref output buffer, a pMOS-input 5T OTA follower (vfb is tied to vout one level up)
.subckt swaref_buffer vdd vin vfb vout kick vss

* nrd = nrs = 0 on every device
* The kit's default of 0.14/w puts 0.1 to 120 ohm in series with each device
* on a node of its own. With abstol near 1e-16 such a node needs a voltage
* resolution finer than double precision, and transients stall on picosecond
* steps. At these currents the resistance is worth nanovolts.

* Input pair in its own n-well, tied to the common source
xm1 mirror vin tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0
xm2 vout vfb tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0

* Mirror load
xm3 diode mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
xm4 vout mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0

* Diode-side cascode
* xm4 has VDS = vout, which falls to 100 mV, while a plain diode would hold
* xm3 at its VGS of 0.4 to 0.5 V. The long cascode gated from the tail drops
* xm3's drain to about vin + 0.15 V, which cuts the systematic error at 100 mV
* by about a third. Keep it to one device. A longer stack takes xm3 into
* triode at 70 C and low vin, which bends the output against temperature by
* more than the trim can take and lets the error follow the supply.
xm3c mirror tail diode vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* Tail, 30 copies of the bias diode
* Separate instances, because one fingered pfet of the same total width is
* binned by its total width and misses the ratio.
xm5_01 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_02 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_03 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_04 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_05 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_06 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_07 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_08 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_09 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_10 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_11 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_12 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_13 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_14 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_15 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_16 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_17 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_18 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_19 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_20 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_21 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_22 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_23 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_24 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_25 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_26 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_27 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_28 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_29 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm5_30 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* Bias diode
xm6 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0

* Bias sink, lvt at VGS = 0, two halves of 32 fingers of 20 um
* The cascode xm8 is gated from the tail, so the sink's drain sits near
* 0.35 V whatever the supply. Uncascoded, the sink's DIBL moved the tail current
* by 17% over 1.4 to 1.95 V and the output by about 50 uV. Two instances,
* because the lvt bins stop at W = 1010 um.
xm8 bias tail sink vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
xm7a sink vss vss vss sky130_fd_pr__nfet_01v8_lvt w=640 l=2 nf=32 ad=92.8 as=98.6 pd=649.28 ps=689.86 nrd=0 nrs=0
xm7b sink vss vss vss sky130_fd_pr__nfet_01v8_lvt w=640 l=2 nf=32 ad=92.8 as=98.6 pd=649.28 ps=689.86 nrd=0 nrs=0

* Start-up
* The cascode loop (tail, xm8, bias) also has a state with no current. xm9 is
* one uncascoded finger of the sink, so that state is not a DC solution, and
* the gate capacitance of xm10 holds bias low through the supply ramp, so the
* tail starts on. xm10 is kept small because bias must follow vdd at 100 Hz
* for the supply rejection at the cold corners.
xm9 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0
xm10 vss bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0
.ends swaref_buffer
