Design notes
============

These notes explain how the first cut of swaref was sized and record every
design failure met on the way, with its cause and fix. Unless a figure says
otherwise it comes from the schematic, simulated in ngspice with the kit's
models, and names the run that made it.

How the core works
------------------

The pre-regulator makes VREG, about 0.5 V, from the supply. The n-type 2T
stage (M7 over M6) makes VB, which rises by about 0.8 mV/K, and VB drives the
n-well of the p-type stage's load. The p-type stage (M9 over M8 and the trim
units) makes VCORE near 210 mV at tt. Its own curve is set by the balance of
the load's threshold against M9's, the width ratio of M9 to the load adds the
PTAT part, and VB adds a PTAT part through the load's body effect. The buffer
copies VCORE onto VREF.

A trim code c turns c extra load units on beside M8, so a higher code makes
VCORE more CTAT. M8 is 4 units and the trim adds 1, 2 and 4 units, so the load
runs from 4 to 11 units. At tt the search picks code 4.

The start-up kick is a fifth leaf cell, ``swaref_startup``. Its MOS capacitor
couples the supply ramp onto the kick node, three nfet_01v8 devices lift VREG,
VB and VCORE, and an lvt leaker on VB discharges the kick node once VB is up.
It has no DC path, and in steady state its gate sits at VSS.

Ports differ from the plan in two places. The trim pins are ``trim0``,
``trim1`` and ``trim2``, because ngspice reads brackets in node names as vector
indices. The buffer has a separate inverting input ``vfb``, tied to ``vout`` in
``swaref``, so that the loop bench can break the loop at the inverting input.

Sizing gates
------------

``make tables`` writes the device tables to ``build/tables`` and
``python -m swaref.size`` works the gates out from them. Its candidate
families follow the plan: M1 with its body at VSS, and single devices for M2,
M6 and the load. The run in CI prints the same numbers each time. At the time
of this landing it showed:

* No candidate keeps its zero-TC VCORE (well tied to the source) inside 200 to
  350 mV at all five processes. The sf and fs processes move VCORE by about
  +120 and -130 mV from tt for every candidate, because VCORE follows the
  difference of the pMOS and nMOS thresholds. For M9 nfet_01v8_lvt at
  L = 0.5 um and M8 at L = 0.25 um the tool gives 323 mV at tt, 218 mV at fs
  and 427 mV at sf, with about 400 M9 units of 1 um per M8 unit.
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

Each entry gives what failed, why, and what was changed.

1. **Pre-regulator starved.** The lvt VGS = 0 current per um drops about
   tenfold with 0.4 V of source bias (33 fA/um against 320 fA/um at L = 1 um
   and tt, 27 C, in exploratory runs), so with M1's body at VSS the pre-regulator cannot feed stages
   sized for zero TC. Even with the body tied to VREG, 200 um of M1 let VREG
   collapse to 177 mV at 70 C under 600 um of M9. Fix: M1's p-well in a deep
   n-well with the body tied to VREG, and 4800 um of M1 in total.
2. **VREG too low for two stages below it.** A single nfet_01v8 diode for M2
   gave VREG of 220 to 280 mV, less than VCORE + 130 mV. Fix: M2 as a stack of
   twenty short devices, which gives 480 to 550 mV at tt.
3. **Line rejection lost to DIBL.** With M7 and M9 at L = 0.15 um, VCORE moved
   by 1/18 of VREG's movement (3900 ppm/V at tt, 27 C). Fix: L = 0.5 um for
   both, which gives about 1/50 and costs some I/C at start-up.
4. **VREG moved 5 to 7 mV over the supply range.** One level of M1 changes its
   current by 7 to 10% over 1.4 to 1.95 V. Fix: M1 is a self-cascode, 36 x 100
   um over 12 x 100 um. The wide upper part holds the lower part's drain about
   45 mV above VREG and the current now moves about 3% (VREG moves 2.3 mV at
   fs, 70 C).
5. **Trim range too narrow for the corners.** With M8 at 8 units the search
   picked code 7 at ff_hot with 172 ppm/C (limit 120). The slopes of the five
   corners span about 8 code steps. Fix: M8 at 4 units and M9 at 450 um, so the
   7 trim units span a load ratio of 2.75. The corners now pick codes 1 to 7 and
   the worst TC is 112.7 ppm/C at ff_hot (trim_tc bench, CI sign-off run).
   The price is a coarser step near the middle of the range, about 60 ppm/C, so
   tt lands at 47.8 ppm/C rather than below 30.
6. **Figures outside sign-off differed by millivolts.** Stand-alone runs gave
   VCORE 3.3 mV lower at ss, 0 C than ``signoff sim``. Sign-off runs ngspice
   with ``set ngbehavior=hsa``, as the kit's own start-up file does, and the
   kit's models evaluate differently without it. Fix: ``swaref.ngspice.run``
   writes the same ``.spiceinit`` in every run folder.
7. **gmin current on femtoamp nodes.** At gmin = 1e-15 S the current across
   each junction was of the order of the cold junction leakage itself. Fix:
   gmin = abstol = 1e-17 in the configuration. The gmin check (``make checks``)
   moves no node by more than 4.6 uV with both at 1e-20.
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
    (loaded by 0.5 pF of M6 gates) stayed at 90 mV and crept up for 30 ms. A
    longer leaker (L = 20 um) made the operating point fail to converge at
    ss_cold. Fix: the leaker is an lvt device gated by VB, the node that comes
    up last, and the VB and VCORE kick devices are 2 um wide. Start-up at ss,
    0 C went from 28 ms to 16 ms.
11. **VB too slow at ss, 0 C.** With M7 at 20 um the wells and wires on VB
    halved the node's I/C. Fix: M7 at 200 um, so M7 is its own main load, and
    ten M6 devices to keep VB where it was.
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
    the margin is 88 degrees or more at every corner.

Open cases
----------

These stand in ``signoff/pending`` with their figures.

* Line sensitivity at fs_cold is 1146 ppm/V at 27 C and 1541 ppm/V at 70 C
  (limit 1000). VCORE is only about 113 mV at fs, so the same absolute movement
  is twice as large in ppm. Of the 100 uV VREF moves over the supply range at
  70 C, about 36 uV comes through VREG and the rest from the buffer's bias
  sink.
* A supply drop from 1.95 V to 1.4 V in 10 us at ss, 0 C moves VREF by 15%
  (limit 1%, supply_step row). VREG drops by 440 mV, below VCORE, so M1's
  gate-drain capacitance is about four times VREG's capacitance to ground, and
  VREG then recovers on M1's 36 pA. By estimate from the capacitances (not
  simulated), a capacitor on VREG would not cure it, because M9's gate-drain
  capacitance passes about a seventh of any VREG dip on to VCORE. A stiff VREG
  needs another pre-regulator topology.
* At ss, 70 C the n-type stage carries 7.9 times the junction current on VB
  (rule: at least 10 times). Most of that current is M7's own source junction,
  which scales with M7's width as its channel current does.
