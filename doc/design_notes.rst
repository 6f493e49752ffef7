Design notes
============

These notes explain how the first cut of swaref was sized and record every
design failure met on the way, with its cause and fix. Unless a figure says
otherwise it comes from the schematic, simulated in ngspice with the kit's
models, and names the run that made it.

How the core works
------------------

The pre-regulator makes VREG, about 0.55 V, from the supply. M1, an lvt
source at VGS = 0 in a deep n-well tied to VREG, feeds M2, a stack of short
nfet_01v8 devices with their gates at VREG. M1's drain does not see the supply.
A small lvt cascode sits between VDD and M1's drain (node x), and its gate (vg)
comes from a 2T of its own: an lvt source at VGS = 0 in a second deep n-well
over a long pfet diode that returns its current to VREG, with a 1.9 pF MOS
capacitor on vg. A 0.55 V supply step moves vg by 1 to 4 mV when cold (up to
12 mV at 70 C), x by 4 to 13 mV and VREG by 1.5 to 3 mV, where the first cut,
with M1's drain on VDD, moved VREG by 440 mV. The n-type 2T
stage (M7 over M6) makes VB, which rises by about 0.8 mV/K, and VB drives the
n-well of the p-type stage's load. The p-type stage (M9 over M8 and the trim
units) makes VCORE near 205 mV at tt. Its own curve is set by the balance of
the load's threshold against M9's, the width ratio of M9 to the load adds the
PTAT part, and VB adds a PTAT part through the load's body effect. The buffer
copies VCORE onto VREF.

The buffer is a pMOS-input five-transistor OTA in unity feedback. Its tail is
30 copies of a bias diode fed by a VGS = 0 lvt sink of 1280 um. A cascode on
the sink keeps the sink's DIBL out of the tail current, and a cascode on the
mirror's diode side brings that drain close to VOUT, which keeps the error at
low VIN small. A VGS = 0 keep-alive finger and a 0.17 pF capacitor on the bias
node make sure the tail starts during the supply ramp. Tail and bias take
10 nA at tt.

A trim code c turns c extra load units on beside M8, so a higher code makes
VCORE more CTAT. M8 is 4 units and the trim adds 1, 2 and 4 units, so the load
runs from 4 to 11 units. At tt the search picks code 3, and the five corners
pick codes 0 to 6 (trim_tc bench, CI sign-off run).

The start-up kick is a fifth leaf cell, ``swaref_startup``. Its MOS capacitor
couples the supply ramp onto the kick node, and three nfet_01v8 devices lift
VREG, VB and VCORE. In ``swaref_prereg`` an inverter on kick drives a pfet that
lifts vg to VDD at the same time, because vg's own source carries femtoamps
when cold. Once VB is up, an lvt leaker on VB pulls kick down, an inverter
raises its output (hold), and a clamp nfet gated by hold keeps kick at VSS with
the full supply as gate drive. The latch has no DC path in either state, so
the kick fires once per power-up and a later supply rise cannot fire it again.
Kick is a port of the core, so that the buffer's tail can start from it. Its
behaviour after a 10 us ramp, from a probe of the kick node in the startup
deck (schematic) at all five corners, 0 and 70 C, 1.4 and 1.95 V:

==============================  ==============================================
Quantity                        Figure
==============================  ==============================================
Peak during the ramp            0.89 V (ff_hot, 70 C, 1.4 V) to 1.18 V
                                (fs_cold, 0 C, 1.95 V)
Above 0.6 V                     from 3 to 5 us after the ramp starts until
                                10 to 13 us
Peak with 20 fF more on kick    0.84 V or more (ff_hot and fs_cold, 0 and
                                70 C, 1.4 V)
From 1 ms on                    within 0.004 mV of VSS
Through later supply steps      at most 0.3 mV (kick_mv, step benches)
Clamp current at fs, 0 C        0.14 uA at 1 mV and 12 uA at 0.1 V on kick,
                                gate at 1.4 V
==============================  ==============================================

Ports differ from the plan in two places. The trim pins are ``trim0``,
``trim1`` and ``trim2``, because ngspice reads brackets in node names as vector
indices. The buffer has a separate inverting input ``vfb``, tied to ``vout`` in
``swaref``, so that the loop bench can break the loop at the inverting input.
The pre-regulator also takes ``kick`` (``swaref_prereg vdd vreg kick vss``) for
the start-up pull-up on vg.

M1's deep n-well meets the substrate in a junction that the core's LVS cannot
match, so ``swaref`` carries it as the kit's
``sky130_fd_pr__model__parasitic__diode_ps2dn`` (anode at VSS, cathode at
VREG). Its area and perimeter are estimated from the planned drawing: 14
fingers of 100 um at a 0.79 um pitch, the cascode beside them and the p-well
tap make about 23 x 103 um, and the n-well ring on the edge brings the deep
n-well to about 28 x 108 um (3020 um2, 272 um). That is 0.3 pF on VREG's
ground side and 0.35 pA of leakage at 27 C. The deep n-well of vg's source
(about 112 um2 and 43 um) has no diode, because vg is not a port of the core.
In a scratch copy with that diode placed on vg, vg fell by 30 mV and x by
25 mV at ss, 70 C, and VREF moved by less than 0.01 mV.

Sizing gates
------------

``make tables`` writes the device tables to ``build/tables`` and
``python -m swaref.size`` works the gates out from them. Its candidate
families follow the plan: M1 with its body at VSS, and single devices for M2,
M6 and the load. CI runs both and keeps the output in build/size.txt. At the time
of this landing it showed:

* No candidate keeps its zero-TC VCORE (well tied to the source) inside 200 to
  350 mV at all five processes. The sf and fs processes move VCORE by about
  +120 and -130 mV from tt for every candidate, because VCORE follows the
  difference of the pMOS and nMOS thresholds. For M9 nfet_01v8_lvt at
  L = 0.5 um and M8 at L = 0.25 um the tool gives 323 mV at tt, 218 mV at fs
  and 427 mV at sf, with about 400 M9 units of 1 um per M8 unit.
* The load's body coupling ratio C3 is 0.31 at tt and 27 C, so VB reaches
  VCORE with a weight of about 0.24.
* No zero-TC VB exists in 150 to 300 mV. The n-type stage is PTAT at 0.8 to
  1.0 mV/K, which the design uses.
* With M1's body at VSS, M1 delivers about 20 fA per um at VGS = 0 with 0.4 V
  of source bias, so the tool's pre-regulator needs 8294 um of M1 for 0.16 nA
  and still misses VREG - VCORE >= 130 mV at most corners.
* Start-up at ss and 0 C without an aid takes seconds at every node (I/C of
  0.1 to 1.7 V/s).
* The stage current against the junction current on its node fails at 70 C
  for the tool's picks (ratio 1 to 3 on VCORE).

The netlists therefore depart from the tool's picks where the gates failed.
The choices, each checked by direct simulation of the stages:

* M1 sits in a deep n-well with its body tied to VREG. This removes the 0.4 to
  0.5 V of source bias, which is worth a factor of ten in current per um.
* M2 is twenty series nfet_01v8 devices at 0.42/0.18. Each short device keeps
  its halo-raised threshold, so VREG lands near 0.5 V, about 100 mV higher
  than one long device of the same total length.
* M9 and M7 are lvt at L = 0.5 um. At L = 0.15 um their I/C is best (7 V/s at
  ss, 0 C) but DIBL lets VCORE follow VREG with a ratio of only 1/18.
* The load is L = 0.25 um, where the zero-TC VCORE with the well at VB lands
  near 210 mV at tt.

Design failures
---------------

Each entry gives what failed, why, and what was changed. Where no bench is
named, the figures come from direct simulations of the stages on the schematic,
made while sizing, and were not kept as benches.

1. **Pre-regulator starved.** The lvt VGS = 0 current per um drops about
   tenfold with 0.4 V of source bias (33 fA/um against 320 fA/um at L = 1 um
   and tt, 27 C, in exploratory runs), so with M1's body at VSS the pre-regulator cannot feed stages
   sized for zero TC. Even with the body tied to VREG, 200 um of M1 let VREG
   collapse to 177 mV at 70 C under 600 um of M9. Fix: M1's p-well in a deep
   n-well with the body tied to VREG, and 4800 um of M1 in total.
2. **VREG too low for two stages below it.** A single nfet_01v8 diode for M2
   gave VREG of 200 to 330 mV, less than VCORE + 130 mV. Fix: M2 as a stack of
   twenty short devices, which puts VREG near 0.5 V at tt.
3. **Line rejection lost to DIBL.** With M7 and M9 at L = 0.15 um, VCORE moved
   by 1/18 of VREG's movement (3900 ppm/V of VCORE at tt, 27 C). Fix: L = 0.5 um for
   both, which gives about 1/50 and costs some I/C at start-up.
4. **VREG moved 5 to 7 mV over the supply range.** One level of M1 changes its
   current by 7 to 10% over 1.4 to 1.95 V. Fix: M1 is a self-cascode, 3600 um
   over 1200 um. The wide upper part holds the lower part's drain about
   45 mV above VREG and the current now moves about 3% (VREG moves 2.3 mV at
   fs, 70 C).
5. **Trim range too narrow for the corners.** With M8 at 8 units the search
   picked code 7 at ff_hot with 172 ppm/C (limit 120). The slopes of the five
   corners span about 8 code steps. Fix: M8 at 4 units and M9 at 450 um, so the
   7 trim units span a load ratio of 2.75. The price is a coarser step near
   the middle of the range, about 60 ppm/C, against the plan's half step of
   20 ppm/C. With the final buffer the corners pick codes 0 to 6, tt lands at
   34.0 ppm/C and the worst corner is ss_cold at 75.7 ppm/C (trim_tc bench, CI
   sign-off run).
6. **Figures outside sign-off differed by millivolts.** Stand-alone runs gave
   VCORE 3.3 mV lower at ss, 0 C than ``signoff sim``. Sign-off runs ngspice
   with ``set ngbehavior=hsa``, as the kit's own start-up file does, and the
   kit's models evaluate differently without it. Fix: ``swaref.ngspice.run``
   writes the same ``.spiceinit`` in every run folder.
7. **gmin current on femtoamp nodes.** At gmin = 1e-15 S the current across
   each junction was of the order of the cold junction leakage itself. Fix:
   gmin = abstol = 1e-17 in the configuration. The gmin check (``make checks``)
   moves no node by more than 7.0 uV with both at 1e-20.
8. **Operating point lost at fs, 0 C, 1.4 V.** Every stepping method failed and
   ngspice fell back to a pseudo-transient solution with the core off (VREF
   0.2 mV), which the startup bench then took as its final value. Fix: a
   ``.nodeset`` near the working point in every bench that solves an operating
   point.
9. **Start-up traces began at the nodeset.** With ``uic`` ngspice took the
   nodeset as the initial state, so VREF started at its final value. Fix: the
   startup transient solves its own operating point at t = 0, where the supply
   is still 0 V.
10. **The kick ended before VB was up.** With the leaker on VREG, VREG rose in
    microseconds, the leaker discharged the kick node within 20 us, and VB
    (loaded by about 0.5 pF of M6 gate area, by estimate) stayed at 90 mV and
    crept up for 30 ms. A longer leaker (L = 20 um) made the operating point
    fail to converge at ss_cold. Fix: the leaker is an lvt device gated by VB, the node that comes
    up last, and the VB and VCORE kick devices are 2 um wide. Start-up at ss,
    0 C went from 28 ms to 16 ms.
11. **VB too slow at ss, 0 C.** With M7 at 20 um, VB at ss, 0 C had not
    settled 40 ms after the ramp (startup bench), because the wells and wires
    on VB outweighed M7's own capacitance. Fix: M7 at 200 um, so M7 is its own
    main load, and ten M6 devices to keep VB where it was.
12. **Buffer tail ratio 2.3 instead of 10.** A 1 um diode against a 10 um tail
    skews the ratio through the pfet's narrow-width threshold shift. Fix: the
    tail is thirty copies of the diode device.
13. **A fingered pfet tail missed its ratio.** ngspice picks the model bin from
    the total width, and the ratio came out at 16 to 20 instead of 30. Fix:
    repeated instances. The lvt sink keeps ``nf``, because its fingers and its
    total width fall in the same bin.
14. **Buffer transients stalled on picosecond steps.** The kit's default
    nrd = nrs = 0.14/w puts about 0.1 ohm on an internal node of the 640 um
    sink, which abstol of 1e-16 cannot resolve. Fix: nrd = nrs = 0 on the
    buffer's devices. DC and AC figures did not change.
15. **Buffer phase margin with a stiff 300 Mohm stand-in.** With the pair's
    well tied to the tail, its gate-to-well capacitance bootstraps a
    high-impedance input. Fix: pair area from 80 to 20 um2. With the real core
    the margin is 87 degrees or more at every corner.
16. **Buffer line error.** The VGS = 0 sink's current rose by 17 to 21% over
    1.4 to 1.95 V through DIBL, and the tail followed it, so the buffer alone
    moved VREF by 45 to 65 uV. That was most of the line budget at fs_cold,
    where VREF is 113 mV, and the row failed there at 1541 ppm/V. Fix: an
    nfet_01v8 cascode on the sink, gated from the tail, which holds the sink's
    drain near 0.35 V. The buffer now moves VOUT - VIN by at most 10 uV and the
    worst line figure is 471 ppm/V.
17. **The sink cascode made a zero-current state.** The tail, the cascode and
    the bias node can all sit at zero current, and the fs_cold start-up stuck
    at VREF = 9 mV. A 2 pF capacitor on the bias node started the buffer but
    dropped the whole IP's PSRR at ss_cold from 19 to 6.7 dB, because the bias
    node no longer followed the supply at 100 Hz. Fix: a VGS = 0 keep-alive
    finger beside the cascode, smaller tail units (1/2) and a 0.17 pF start-up
    capacitor. A slow supply ramp relies on the keep-alive alone and was not
    simulated.
18. **Mirror VDS mismatch at low VIN.** The mirror's output device sits at
    VDS = VOUT while the diode side sits at its VGS, and at fs_cold, where VIN is
    113 mV, the error grew. Fix: a 1/20 nfet_01v8 cascode on the diode side
    that brings its drain down to about VIN + 0.15 V. A stack of three such
    devices met a 2 mV error everywhere but put the diode side into triode at
    70 C and pushed tc_corners at fs_cold from 49 to 125 ppm/C, so one device
    was kept.
19. **A larger input pair slowed start-up.** A 40/2 or 60/3 pair removed the
    pair's DIBL part of the error, but its gate-to-well charge on VCORE added
    3 to 4 ms to the fs_cold start-up. The pair stays at 20/1.
20. **NaN operating point.** An nfet_01v8 of W = 0.42 um and L = 20 um gave NaN
    node voltages at ss, and a leaker of that size in the start-up cell stopped
    the operating point converging. No device of that bin is used.

21. **VREG followed the supply step.** With M1's drain on VDD, M1's drain
    junction into its p-well (1.6 pF) coupled about 0.8 of a 0.55 V step onto
    VREG, 440 mV, and VCORE moved by up to 60% (supply_step bench, CI sign-off
    run). MOS capacitors of 400 to 1200 um2 on VREG cut the dip to 126 mV but
    not VCORE's excursion (6.7% to 8.9% at ss, 0 C, trial copy with the first
    buffer). Fix: a cascode between VDD and M1 whose gate vg sits on a small 2T
    with a 1.9 pF MOS capacitor, so that the two dividers multiply.
22. **The cascode's own junctions reached VREG.** In the first cascode trial the
    vg source (20/0.5) and the cascode (10/4) sat in M1's p-well, and their drain
    junctions, about 60 um of edge, coupled VDD straight into VREG, which still
    dipped by 14.5 mV at ss, 0 C (supply_step deck on a scratch copy of the
    netlists). Fix: the vg source in a deep n-well of its own with its p-well at
    vg, and a 2/8 cascode. VREG now dips by 1.6 to 3.0 mV.
23. **vg did not come up.** Lifted by an nfet gated by kick, vg stopped at
    0.52 V at ss, 0 C, because the kick ends about 10 us after the ramp and the
    follower loses a body-biased threshold. vg's source then charges 2 pF on
    0.2 pA, so VREG stayed at 0.36 V for the whole 40 ms of the startup deck.
    Fix: a pfet from VDD gated by an inverter on kick lifts vg to VDD, and vg
    settles from above. The charge that vg returns to VREG through its diode
    keeps VREG above its final value while it settles.
24. **A single-level M1 of 3600 um drew four times the current.** Behind the
    cascode M1's drain no longer moves with the supply, so the self-cascode of
    failure 4 was dropped. Its upper part alone, 3600 um at VDS = 0.2 V, carried
    143 pA at ss, 0 C and 22 nA at tt, 70 C, VREG rose by 45 mV and grew steeper
    with temperature, and tc_typical went from 34.0 to 48.6 ppm/C (trim_tc
    bench, tt). At 1200 um the TC came back (32.7 ppm/C), but ntype_over_leak
    at fs, 70 C fell from 5.961 to 5.956. Fix: 1400 um, which keeps every
    stage_currents figure at or above the first cut's and gives 31.2 ppm/C.
25. **Gate capacitor matched to M1's drain junction.** With 0.97 pF on vg
    (M1 at 1200 um) VREG settled in 6 ms instead of 20 ms at fs, 0 C, but VREF
    settled later (23.8 against 23.1 ms) and VCORE moved more in the drop
    (0.30% against 0.27%, buffer on a quiet rail). The 1.9 pF was kept.
26. **The kick fired again on every supply rise.** A 0.55 V rise lifted kick by
    about 0.5 V through its capacitor, and the leaker, gated by VB, needed
    milliseconds to discharge it (kick_mv of 520 mV, supply_rise bench). Fix:
    the latch described above. kick_mv is now at most 0.3 mV in every step
    bench at every corner.

Settling of the core nodes
--------------------------

Each node recovers from a step on its own branch current, with a time
constant of C/g, where g is the node's small-signal conductance to its final
value (I/nVT for a VGS = 0 source or a diode). C and g come from an AC probe
of each node at 10 kHz and 1 mHz around the operating point, and the last
column gives the time to 1% after a 10 us ramp from the startup deck (all
schematic, M1 at 1400 um, code 4).

=====  =====  ==========  ========  =======  ========  ========
Node   Case   C (pF)      I (pA)    g        C/g       Start-up
=====  =====  ==========  ========  =======  ========  ========
VREG   ss     0.99        50 (M2)   1.7 nS   0.57 ms   10.2 ms
VREG   fs     1.03        32 (M2)   1.1 nS   0.93 ms   15.9 ms
x      ss     0.54        56 (Mc)   2.3 nS   0.23 ms
x      fs     0.57        40 (Mc)   1.7 nS   0.34 ms
vg     ss     2.01        0.19      6.4 pS   0.32 s
vg     fs     2.00        0.14      4.7 pS   0.43 s
VB     ss     0.51        2.3 (M7)  78 pS    6.5 ms    20.5 ms
VB     fs     0.51        1.5 (M7)  54 pS    9.5 ms    28.9 ms
VCORE  ss     0.75        3.9 (M9)  180 pS   4.2 ms    16.4 ms
VCORE  fs     0.80        6.3 (M9)  285 pS   2.8 ms    22.4 ms
kick   ss     0.47        clamp     125 uS   4 ns
kick   fs     0.48        clamp     136 uS   4 ns
=====  =====  ==========  ========  =======  ========  ========

The table holds at 0 C and 1.4 V. At 1.95 V the capacitances and currents
change by less than 1%, except vg, whose source carries 25% more (C/g of 0.26
and 0.35 s), and the start-up times become 9.3 and 14.1 ms (VREG), 20.5 and
29.0 ms (VB), and 18.6 and 27.8 ms (VCORE) at ss and fs. The hand check holds
on the conductances, which are M2's and M7's currents over nVT with n near
1.25. vg's capacitance is the four 64 um2 gates at about 8 fF/um2, and its
time constant is long because its source is small. That costs little,
because vg moves by only 1 to 4 mV in a step when cold (up to 12 mV at 70 C,
where its source's DIBL shifts it) and is lifted past its final value at
start-up.

In the step traces (buffer on a quiet rail) VREG and x move together, and
VREG falls to 1/e of its dip in 1.7 ms at ss and 2.9 ms at fs, about
(C_VREG + C_x)/g with a slow part from the cascode's DIBL. VB, the slowest
node at fs, reaches its start-up band on the 9.5 ms constant, and VCORE, which
sees VB with a weight of about 0.24, follows it. At 1.95 V the buffer adds its
own delay at fs, 0 C: VREF is 10 mV above VCORE at 20 ms, against 1.4 mV at
1.4 V, and it pushes VCORE up by 5 mV when it catches up at 22 ms.

Open cases
----------

These stand in ``signoff/pending`` with their figures. Figures below come
from ``signoff sim`` on the schematic at every corner at 0 and 70 C unless
they say otherwise.

* The supply-step rows still fail, now through the buffer alone: VREF moves by
  up to 57% (drop and dip at fs, 70 C) and 18.7% (rise at fs, 0 C). VREG
  moves by 1.5 to 5.4 mV, except in the dip at ff and sf, 0 C (8.7 and
  11.2 mV), where the buffer drags VCORE and M9 carries it back onto VREG. The
  buffer's tail node moves by 76 to 422 mV. With the buffer on a quiet rail
  (a diagnosis on a scratch copy only), VCORE moves by at most 0.30% and VREF
  by at most 0.21% in every step bench at every corner, and VREG by at most
  3.0 mV.
* Start-up after a ramp to 1.95 V takes 28.1 ms at fs, 0 C (startup_top row,
  limit 25 ms). The buffer settles late at the top of the supply, as the
  settling section above shows, and VB's 9.5 ms constant sets VCORE's own
  22.4 ms. The ramp to 1.4 V is met at 23.0 ms.
* At ss, 70 C the n-type stage carries 7.98 times the junction current on VB
  and at fs, 70 C 5.97 times (rule: at least 10 times, stage_currents bench).
  Most of that current is M7's own source junction, which scales with M7's
  width as its channel current does. At ss, 0 C the p-type stage carries
  3.9 pA and the n-type stage 2.3 pA, under the review's floor of 4 pA. Both
  currents are set by the zero-TC ratio and the load's mismatch area.
* PSRR at 100 Hz is 39.6 dB at ss_cold and 36.1 dB at fs_cold (stretch row,
  40 dB). With the buffer on a quiet rail it is 66.5 and 66.3 dB, so the rest
  comes through the buffer.
* A supply dip below vg, which lies outside the supply range, discharges vg
  through its source, and vg then recovers on femtoamps. After 1 ms at 0.7 V,
  vg stays near 0.85 V and x only 55 to 65 mV above VREG, and VREG settles
  6 mV low. VREF is back within 1% 3 to 4 ms after the dip (scratch deck, ss
  and fs, 0 C). A ramp much slower than 10 us couples too little onto kick, and vg
  then comes up on its source alone. Neither case is a bench yet.
