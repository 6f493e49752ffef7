Design notes
============

These notes explain how swaref was sized and drawn and record every design
failure met on the way, with its cause and fix. Each figure names the run that
made it. "CI sign-off run" means ``signoff run signoff/swaref.toml`` as CI runs
it, in which the core is the extraction of its layout and the buffer is its
schematic. Figures marked schematic come from the hand-written netlists alone.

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
stage (M7, 400 um of lvt, over twenty M6 diodes) makes VB, which rises by about 0.8 mV/K, and VB drives the
n-well of the p-type stage's load. The p-type stage (M9 over M8 and the trim
units) makes VCORE near 205 mV at tt. Its own curve is set by the balance of
the load's threshold against M9's, the width ratio of M9 to the load adds the
PTAT part, and VB adds a PTAT part through the load's body effect. The buffer
copies VCORE onto VREF.

The buffer is a pMOS-input five-transistor OTA in unity feedback, with a
40/1.5 input pair in its own well. Its tail is six short pfets (1/0.18) in
series, biased by a long diode (1/8) that a VGS = 0 lvt sink of 20 um feeds.
A short pfet's onset lies 0.4 to 0.5 V below a long one's, and the current
ratio that this gap makes falls as the thermal voltage grows, so the tail
grows about 16 times from 0 to 70 C at tt, where the sink grows about 70
times. The bias node's capacitance goes to VDD (a 20/20 pfet gate, about 440
times its capacitance to VSS), so a supply step leaves the tail's VSG alone,
and an nfet gated by the core's kick pulls the bias node down at power-up. A
cascode on the sink keeps the sink's DIBL out of the tail current, and a 3/20
cascode on the mirror's diode side brings that drain close to VOUT. The whole
IP draws 2.0, 6.9 and 38 nA at tt, 1.8 V and 0, 27 and 70 C, most of it in
the tail (power bench at those temperatures, extracted core).

A trim code c turns c extra load units on beside M8, so a higher code makes
VCORE more CTAT. M8 is 4 units, and a static CMOS decoder on VDD turns the
three trim pins into a thermometer code over seven equal units, so the load
runs from 4 to 11 units and each step of the code adds one unit in every part.
At tt the search picks code 3, and the five corners pick codes 0 (ss_cold) to
6 (ff_hot) (trim_tc bench, schematic).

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
Through later supply steps      at most 3.5 mV (kick_mv, step benches,
                                extracted core)
Clamp current at fs, 0 C        10 nA at 1 mV and 0.93 uA at 0.1 V on kick,
                                gate at 1.4 V (0.42/7)
==============================  ==============================================

Ports differ from the plan in two places. The trim pins are ``trim0``,
``trim1`` and ``trim2``, because ngspice reads brackets in node names as vector
indices. The buffer has a separate inverting input ``vfb``, tied to ``vout`` in
``swaref``, so that the loop bench can break the loop at the inverting input.
The pre-regulator also takes ``kick`` (``swaref_prereg vdd vreg kick vss``) for
the start-up pull-up on vg.

Both deep n-wells meet the substrate in junctions that LVS cannot match, so
they are not in any netlist that LVS compares. ``bench/deep_wells.sp`` places
each as the kit's ``sky130_fd_pr__model__parasitic__diode_ps2dn`` (anode at
VSS) beside the ``swaref`` instance, and every deck that instantiates
``swaref`` includes it. The areas and perimeters are the drawn ones, as
``make layout`` prints them:

================  ==================  =========  ==========
Well              Size (um)           Area       Perimeter
================  ==================  =========  ==========
M1, at VREG       27.00 x 108.88      2939.8     271.8
vg's source, vg   7.26 x 12.02        87.3       38.6
================  ==================  =========  ==========

M1's well adds about 0.3 pF on VREG's ground side and 0.35 pA of leakage at
27 C. vg is a port of ``swaref_core``, so both diodes sit on nets of
``swaref`` itself (``xdut.vreg`` and ``xdut.vg``), which keep those names in
the schematic and in the flat extraction of the whole IP, where a net inside
the core would be named ``xcore_vg``.
In a scratch copy with that diode placed on vg, vg fell by 30 mV and x by
25 mV at ss, 70 C, and VREF moved by less than 0.01 mV.

Sizing
------

``make tables`` writes the device tables to ``build/tables``, and
``python -m swaref.size`` prints every device of the five block netlists with
its W, L, fingers and copies, then the gates that the tables give at those
sizes. Most sizes were set by simulation, and ``swaref/sizes.toml`` holds them
with the reason for each. The trim units follow from the load by equation
(unit k is one copy of M8's unit, selected by codes k and up). A test compares the printout with
the widths and lengths in ``netlist/`` and fails on any difference. CI keeps
the output in build/size.txt. At this landing it showed, from the tables:

* With the load's well at its source, the zero-TC VCORE is 324 mV at tt,
  316 mV at ss, 322 mV at ff, 428 mV at sf and 219 mV at fs. VCORE follows
  the difference of the pMOS and nMOS thresholds, so sf and fs move it by
  about +100 and -100 mV. The well at VB brings tt down to about 205 mV
  through C3, which is 0.28 at tt and 27 C.
* VB at M7's 400 um over twenty M6 diodes is 192, 213 and 251 mV at 0, 27 and
  70 C at tt, a PTAT slope of about +0.84 mV/K.
* The whole trim code changes the p-type stage's PTAT slope by about
  90 uV/K at every process.
* M2 takes 89% of M1's current at ss and 0 C and 86% at ff and 70 C (at
  least 70%).
* From the table solutions (well at the source, M6 scaled from the longest
  tabulated diode) the stage currents at ss and 0 C are 1.2 and 2.6 pA. The
  stage_currents bench gives 3.9 and 4.5 pA on the full circuit, because the
  well at VB lowers VCORE and raises the load's current.
* VB would take 82 ms at ss and 0 C to settle from 0 V on M7's own
  capacitance, which is why the start-up kick exists.

The choices that the tables alone did not make, each checked by simulation:

* M1 sits in a deep n-well with its body tied to VREG. This removes the 0.4 to
  0.5 V of source bias, which is worth a factor of ten in current per um.
* M2 is twenty series nfet_01v8 devices at 0.42/0.18. Each short device keeps
  its halo-raised threshold, so VREG lands near 0.5 V, about 100 mV higher
  than one long device of the same total length.
* M9 and M7 are lvt at L = 0.5 um. At L = 0.15 um their I/C is best (7 V/s at
  ss, 0 C) but DIBL lets VCORE follow VREG with a ratio of only 1/18.
* The load is L = 0.25 um, where the zero-TC VCORE with the well at VB lands
  near 210 mV at tt.

Layout
------

``make layout`` runs ``layout/swaref_core.py``, which draws ``swaref_core``
with gdstk into build/gds/swaref_core.gds, ``layout/swaref_buffer.py`` and
``layout/swaref.py``, which draws the whole IP (below). ``layout/png.py``
writes doc/layout.png from build/gds/swaref.gds. The four blocks are
sub-cells, and a fifth, ``swaref_sources``, holds the row of M7 and M9
fingers, which belongs to two blocks.

The pre-regulator is the tallest block (161.6 um, most of it M1's deep
n-well) and narrow above its bottom row, so it stands on the left and the
other four blocks stack beside it (ptype, sources, ntype and the start-up
block, from the bottom up), 3 um right of M1's well and just above the
pre-regulator's bottom row. Each column has its own met2 trunks on its left.
vreg and kick cross from the column's trunks to the pre-regulator's in met3,
and vdd crosses in met3 between the two deep n-wells. x and vg leave the
monitor upwards and cross to the pre-regulator in met3 above the column;
vg lands on its own trunk and x drops in met2 onto its bus at the foot of
M1. A VSS rail runs under both, and a VSS line stands between M1's well and
the column's vdd trunk. The space above the column is left for the buffer.
The core is 151.02 x 163.14 um (24637 um2), against 106.1 x 258.2 um
(27399 um2) with the blocks in one column (``signoff run
signoff/swaref_core.toml``, which passes DRC in KLayout and Magic, LVS, the
core row and the planted fault).

The junctions on VB and VCORE set part of the curvature that the trim
corrects, so every M7, M9, M6 and load finger sits on a diffusion island of
its own and the extraction carries the junction areas that the netlists plan
(119.0 um2 on VB and 132.4 um2 on VCORE). The perimeters come out 2 to 3%
longer, because each 100 um device is drawn as eight fingers of 12.5 um. M1
shares its strips, so node x has 233 um2 of drain against 407 um2 planned;
no row depends on that junction. M8 and the seven trim units are interleaved
in one n-well at VB with a dummy at each end, in the order m m 6 4 2 1 3 5 7
m m: unit 1 takes the centre and each later unit the nearest free place on
alternating sides, so the selected units' centroid stays within half a pitch
of the row's centre. The decoder sits below the load row, one slice a unit,
behind a VSS shield row, so that the trim pins and the select lines never run
beside VB or VCORE, and M7's 32 fingers sit beside
M9's 36 with dummies. M1's 14 fingers of 100 um and the cascode share one
deep n-well at VREG with its ring, and vg's source has a second deep n-well
whose ring is tied to vg, so its junction to the p-well has no bias.

VREG and vg hold a supply step only through picoamp currents, so a few
femtofarads of wiring to VDD undo the cascode. Buses stop at their last
contact, VDD, lift and hold are routed away from VREG, vg and x, and VDD's
trunk runs 4 um further out than Magic's coupling reach from the VREG
trunk. On the whole IP's extraction the wiring from VDD to VREG is 2.13 fF
and to vg 2.69 fF, against 1.80 and 2.29 fF for the core drawn in one
column (scratch extractions of both GDS files in Magic).

Every net that swings (VDD, kick, hold, the trim pins, the decoder's nets,
the unit gates and the monitor's sense, trip and bias) couples at most
0.2 fF onto VCORE and onto VB, as ``python3 layout/coupling.py`` prints from
the core's extraction. The largest are VDD onto VB (0.195 fF) and kick onto
VB (0.191 fF). When the monitor was first drawn, kick's bus ran beside
those of VCORE and VB and gave 0.89 fF onto VCORE and 0.68 fF onto VB. VB and
VCORE now sit under VSS and VREG in the bottom band of the start-up block,
and a short VSS bus runs between VB's and kick's gate buses.

The buffer
~~~~~~~~~~

``layout/swaref_buffer.py`` draws ``swaref_buffer`` into
build/gds/swaref_buffer.gds with the core's helpers, as one flat cell. We
keep the same scheme as in the core blocks: met1 buses in bands above and
below each row, and met2 trunks on the left for the nets that span more
than one band. Every port is labelled on its trunk, and vfb and vout stay
separate pins. vin's trunk sits between vfb's and vss's, away from vdd and
kick. From the bottom up the cell holds:

* the mirror xm3 and xm4 on islands side by side, with a dummy gate at each
  end, then the sink xm7 (two 10 um lvt fingers on a shared sink strip),
  its cascode xm8, the start-up devices xm9 and xm10;
* the diode-side cascode xm3c, flipped onto the mirror's gate band, with a
  p tap above it;
* the pMOS row: the input pair in its own n-well tied to tail, then the tail
  stack, the bias diode xm6 and the bias capacitor xm11 in a well at vdd.

The pair is four 20/1.5 fingers in the order xm1 xm2 xm2 xm1 on one
diffusion, so both devices share one centroid, with a dummy gate tied to tail
at each end. xm1 takes the two outer drain strips and xm2 the centre one,
and the tail strips lie between them. Because the strips are shared, xm1 has
11.6 um2 of drain, xm2 5.8 um2, and each 5.8 um2 of source, where the
netlist had planned 11.6 um2 for each junction. The tail stack's inner
strips are 0.21 um wide and shared too. The netlist now carries the drawn
junctions. The whole IP's buffer_error at ff_hot moved from 0.968 to
0.964 mV with them (vref bench, extracted core, buffer schematic, scratch
run).

============================  ==========================
Outline                       57.64 x 53.60 um
Area                          3089 um2
Wiring capacitance            251 fF
Devices matched by LVS        17 (after merging fingers)
============================  ==========================

The buffer's own wiring puts 0.001 fF from vdd onto vin and none from kick,
so it adds almost nothing to VCORE's coupling budget once it sits beside the
core. kick couples 0.018 fF onto bias.

``signoff run signoff/swaref_buffer.toml`` passes DRC in KLayout and Magic,
LVS, the planted fault (one xm1 finger drawn at L = 1.3 um) and the
buffer_alone_error row on the extracted buffer. The bench
``bench/buffer.sp`` ramps the supply in 10 us, holds kick at vdd for the
first 200 us in place of the core's start-up pulse, and reads the error
after 400 ms. At ss_cold
the bias node still creeps by about 1 mV between 200 and 300 ms, but vout
moves by under 0.4 uV from 300 to 400 ms (drift_mv). An operating point at
ss_cold, 0 C agreed with the transient to 0.1 uV (schematic, scratch run).
We keep the transient anyway, because it starts the bias from the kick.
The row's figures from the sign-off run, extracted buffer:

=========  ===============  ===============
Corner     vin = 0.1 V      vin = 0.3 V
=========  ===============  ===============
tt         1.690 mV         0.438 mV
ss_cold    1.532 mV         0.280 mV
ff_hot     2.059 mV         0.557 mV
=========  ===============  ===============

The whole IP
~~~~~~~~~~~~

``layout/swaref.py`` draws ``swaref`` from the core and the buffer into
build/gds/swaref.gds. The buffer sits above the start-up block, beside the
pre-regulator's vg well, with its vin trunk on the line of the column's vcore
trunk. The wiring between the two cells is drawn in the top cell:

* VCORE rises from the column's vcore trunk to the buffer's vin in met3. It
  runs over a met2 VSS shield through the start-up block, which fills the gap
  between the vb and vreg trunks and widens onto the vss trunk above their
  ends, and over the buffer's vss trunk, widened, through the buffer's lower
  half. It crosses the core's met3 lanes for x and vg in met2, in the 2 um
  gap between the two cells.
* kick rises in met2 from the start-up block's gate band straight into the
  buffer's kick bus, 24 um right of the trunks, so it never crosses VCORE.
* vss jogs in met1 across the gap from the column's vss trunk to the
  buffer's.
* vfb is tied to vout on vfb's row, and vout runs up to the vref pin.
* The VDD rail takes the pre-regulator's vdd trunk and the buffer's. The
  column gets VDD through the core's own met3 lane.

Every pin is labelled on metal at the edge of the cell:

=============  =====  ================================================
Pin            Metal  Place
=============  =====  ================================================
vdd            met1   rail along the top edge, 0.8 um wide
vss            met1   rail along the bottom edge, 0.8 um wide
vref           met2   top edge, across the VDD rail
trim0..trim2   met2   bottom edge, across the VSS rail
=============  =====  ================================================

================================  ==============================
Outline                           151.02 x 168.46 um
Area                              25441 um2
Height over width                 1.12
Devices matched by LVS            272
Wiring capacitance                1568 fF
================================  ==============================

The area is under the 26461 um2 that the core alone took in one column when
it was first drawn. ``make views`` writes a LEF with Magic that lists all six
pins (build/views/swaref.lef); sign-off's lef check is not in the
configuration yet.

Coupling onto the picoamp nodes, from ``python3 layout/coupling.py`` on the
whole IP's extraction (``signoff extract signoff/swaref_ip.toml swaref``)
and on the core's own:

=========================  ============  ==========  ============  ==========
Net                        VCORE, IP     VB, IP      VCORE, core   VB, core
=========================  ============  ==========  ============  ==========
vdd                        0.089 fF      0.182 fF    0.014 fF      0.195 fF
kick                       0.194 fF      0.178 fF    0.049 fF      0.191 fF
trim0, trim1, trim2        0.000 fF      0.000 fF    0.000 fF      0.000 fF
hold                       0.049 fF      0.095 fF    0.003 fF      0.095 fF
unit gates, largest        0.014 fF      0.097 fF    0.014 fF      0.097 fF
buffer's bias              0.287 fF      0.000 fF
=========================  ============  ==========  ============  ==========

The buffer's bias node sits on its capacitor to VDD, so it follows a supply
step as VDD does. It couples 0.287 fF onto VCORE, and 0.249 fF of that lies
inside the buffer cell, where bias's gate bus runs two rows above vin's
(``signoff extract signoff/swaref_buffer.toml``). That is above the 0.2 fF
allowed to a swinging route and stands open in ``signoff/pending``, because
the buffer's own drawing is kept as signed off. The step rows do not see it
yet, since they simulate the buffer's schematic.

The sign-off runs and the project's benches on the new core (extracted core
and schematic buffer unless the row says otherwise, 0 C where a temperature
is given):

========================================  ==============================================
Run                                       Figure
========================================  ==============================================
signoff run signoff/swaref_ip.toml        DRC and LVS pass; ip_vref 217.4 mV (tt),
                                          225.7 mV (ss_cold), 213.1 mV (ff_hot),
                                          extracted IP
signoff run signoff/swaref_core.toml      core_vcore 216.5, 225.0 and 212.2 mV; the
                                          planted fault is caught
signoff run signoff/swaref_buffer.toml    buffer_alone_error as in the table above
supply_step, fs_cold                      0.822% (0.797% with the estimated wires)
supply_rise, fs_cold                      0.853% (0.825%)
supply_dip, fs_cold                       0.822% (0.797%)
startup, fs_cold                          20.07 ms (20.39 ms)
dip_100us, fs_cold and sf_hot             22.0 ms (dip to 0.64 V) and 19.7 ms
                                          (0.28 V)
dip_1ms, fs_cold and sf_hot               20.4 ms (0.70 V) and 19.1 ms (0.34 V)
trim_tc, tt                               20.3 ppm/C at code 3 (20.4 ppm/C), load
                                          forward bias 28.9 mV (28.9 mV)
========================================  ==============================================

The figures in brackets come from the same benches on the landed core drawn
in one column, with the estimated wire loads (30 fF on VCORE, 20 fF on VREF,
10 fF on kick) still in ``swaref``. Those loads are gone, because the whole
IP's extraction now holds the real wiring. The same landed core without them
gave 0.823% and 0.853%, so the new floorplan itself moves the step rows by
under 0.002%. The dip figures match those of the landed core (table below).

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
   gmin = abstol = 1e-17 in the configuration. The gmin_shift row moves no
   node by more than 1.3 uV with both at 1e-20 (CI sign-off run).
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
    (0.30% against 0.27%, buffer on a quiet rail, schematic). The 1.9 pF was kept.
26. **The kick fired again on every supply rise.** A 0.55 V rise lifted kick by
    about 0.5 V through its capacitor, and the leaker, gated by VB, needed
    milliseconds to discharge it (kick_mv of 520 mV, supply_rise bench). Fix:
    the latch described above. kick_mv was then at most 0.3 mV in every step
    bench at every corner, and 3.5 mV with the longer clamp of monitor
    attempt 50.
27. **The buffer's power grew a hundredfold when hot.** The tail copied a
    VGS = 0 sink thirty times, so the whole IP took 207 nW at tt and 70 C
    (power bench). A tail of four 2/0.25 devices took it to 44 nW but let the
    ss_cold tail fall from 0.70 to 0.26 nA. Fix: six 1/0.18 devices in series
    on a 1/8 diode, whose current ratio falls with temperature. The power is
    68.3 nW at tt and 70 C (power_hot row, CI sign-off run).
28. **The buffer's tail collapsed on a supply drop.** The bias node had more
    capacitance to VSS (the 0.17 pF start-up capacitor) than to VDD, so it
    followed half the step, the tail current fell about 30000 times, and the
    tail node, the pair's well, sagged by up to 400 mV and pulled VCORE by
    tens of millivolts. Fix: a 20/20 pfet gate from the bias node to VDD and a
    start from the core's kick instead of the capacitor. With the core on a
    quiet rail (a scratch deck, schematic) the buffer moves VCORE by at most 0.53 mV
    and its tail node by 3.9 mV.
29. **The buffer's offset missed the mismatch row.** A 20/1 pair gave 5.75 mV
    in the worst of 50 samples (limit 5 mV). A 60/1 pair gave 4.15 mV but
    lowered the tail and xm3's drain toward triode and bent the error at fs,
    70 C (tc_corners 121 ppm/C). Fix: a 40/1.5 pair and a 3/20 diode-side
    cascode, 4.07 mV in the worst sample (buffer_error_mismatch row, CI
    sign-off run).
30. **Starting the tail through the tail node failed when cold.** With the kick
    nfet's source on the tail node instead of VSS, VREF was still 0.10 to
    0.29 V short after 40 ms at 0 C at every corner. The pull-down goes to VSS,
    which needs kick held at VSS after start-up.
31. **The n-type stage under its current floor.** At ss and 0 C it carried
    2.2 pA (floor 4 pA). Fix: M7 from 200 to 400 um and M6 from ten to twenty
    devices, which keeps VB and the trim codes (4.5 pA, tc_typical 34.3 ppm/C
    on the schematic, stage_currents and trim_tc benches). The p-type stage's
    floor and the junction ratio stay open, see below.
32. **Shared diffusion moved the TC.** Fingers sharing their source strips,
    tried first in the netlists and again in the first layout, halved the
    junctions on VB and VCORE. The stage-to-junction ratio at ss and 70 C rose
    from 8 to 24, but the search moved to code 4 at tt with 70.7 ppm/C and
    fs_cold reached 138 ppm/C (trim_tc bench, schematic). Fix: every finger on
    VB and VCORE on a diffusion island of its own, as the netlists plan.
33. **Shorted dummies carried the net's junctions.** Magic gave a shorted
    dummy's zero-area terminal the whole net's junction area, 68 um2 of VSS in
    the VB well and 376 um2 on VREG. Fix: dummies are poly lines on the field,
    tied to VSS (floating ones left nodes held by capacitance only).
34. **480 fingers of M1 lost the operating point.** The kit's default series
    resistance on 480 devices at gmin = 1e-17 gave a false VREF of about
    470 mV at 0 C. Fix: fingers of 100 um with p-tap columns between groups,
    which also meets Magic's tap distance in the deep n-well.
35. **The drawn wiring coupled the supply onto VREG.** With full-width buses
    the extracted core had 14.5 fF from VDD to VREG and 10.5 fF from VDD to vg,
    VREG moved 10 to 14 mV in a step and supply_step failed at 1.36% at
    fs_cold, 0 C (schematic 0.51%). Fix: the routing described under Layout,
    which took both to 1.7 fF and the step to 0.64% (CI sign-off run).
36. **The first step benches hid the buffer.** Before the buffer's bias went
    to VDD its tail died in a drop, VREF sat on the 5 pF load and moved less
    than VCORE, so the VREF figure alone understated VCORE's excursion. The
    step benches now print VCORE's excursion and the change of VREF - VCORE
    beside the row's figure.
37. **The decoder's pfet stacks lost the operating point.** With the
    thermometer decoder as drawn, the trim search at tt picked code 2 at
    93.5 ppm/C and counted 5 reversals, every other corner counted 5 or 6,
    and at tt every one of 20 mismatch samples counted 5 or 6 (trim_tc bench
    at five corners and trim_mismatch at tt, schematic).
    At codes 3, 6 and 7 every stepping method failed and ngspice fell back to
    a pseudo-transient solution with VREG at 705 mV and VB at 405 mV at 0 C.
    At exactly those codes a node between two series pfets of the decoder
    (d1a and d5a at code 3, d1b and d2a at code 6, all five at code 7) sits
    between two devices at VSG = 0. Such a node has about 1e-16 S to
    anything by estimate, against 0.1 S on the supply's 10 ohm, so Newton cannot settle
    it to reltol 1e-5. Nodes between two off nfets leak enough and converge
    at codes 0, 1 and 4. Nodesets, ``.ic``, pivtol, either linear solver and
    1000 iterations did not help. A 1e15 ohm resistor from d1a and d5a to VDD,
    or reltol 1e-4, did (scratch decks, tt, 0 C, code 3). The cure belongs in
    the netlist, not in the benches, because the extraction has the same
    nodes under names that no bench can reach: a decoder of NAND gates only
    (parallel pfets, series nfets, three input inverters) makes the same
    seven selections, and it is the decoder now. With it every code solves
    its operating point at every corner (trim_tc at five corners and
    trim_gates at sf_hot, schematic), and tc_typical is 34.3 ppm/C at tt,
    code 3.
38. **The first load runs read the units light.** With VREG forced to VCORE,
    so that M9 carried nothing, the trim_weights bench read every unit at
    0.95 of an M8 unit at tt and 0.83 at fs_cold (17.3%, limit 10%),
    because an unselected unit's gate then sits at VSG = 0, where at fs and
    0 C it still carries a few percent of a selected unit. The forcing
    resistor of 1 mOhm also rounded the current by about 0.04 pA, 1% of the
    load at ss, 0 C. Fix: VREG stays at its working value, a second run with
    VB raised by 60 mV scales the loads alone and so removes M9's current
    and VCORE's junctions, and VCORE is metered through 1 ohm. The figure
    is now 0.01 to 0.73% (trim_weights bench, five corners, schematic, the
    NAND decoder).

47. **The thermometer code keeps VREF monotonic, not its slope.** In the
    CI sign-off run (extracted core, 20 samples at each of the five corners)
    16 of 100 samples counted one reversal (trim_reversals): 3 at tt, 4 at
    ss_cold, 2 at ff_hot, 3 at sf_hot and 4 at fs_cold. The schematic runs
    with other seeds had counted none. Every sample still met 120 ppm/C
    after its own code (worst 106.0 ppm/C at fs_cold). In sample 4 the step from
    code 3 to 4 lowered VREF by 12 mV at 0 C but raised VREF(70 C) - VREF(0 C)
    from 0.40 to 1.28 mV. Unit 4 there has a low threshold, and a unit's
    share of the load falls with temperature as exp(-dVT / n VT), so it
    loads VCORE far more when cold than when hot. Units of several
    series-parallel devices of the same size, with several times the area,
    cut the spread but cost other rows (items 55 to 58).
55. **Two off devices in series lost the operating point.** M8 and each
    unit were first built as two parallel strings of two 0.42/0.25 devices
    with every gate of a unit switched, the same W/L as one device at four
    times the area. At 0 C the inner node of an unselected string sat
    between two devices that were both off, as in failure 37, and at every
    corner every code but 7 fell back to a pseudo-transient solution, at tt
    with VB near 405 mV and VREF at 440 to 480 mV (trim_tc at five corners,
    schematic). Only the device at VSS was then switched. The devices above
    it have their gates at VSS, so an unselected string keeps its inner
    nodes at VCORE and is cut off only at its VSS end, where its VSG is
    VCORE - VREG as before.
56. **A stack of two moved the zero-TC code down by two.** With the
    strings of two solved, VREF at 0 C stayed within 0.5 mV of the single
    devices at every code and corner, but VREF(70 C) - VREF(0 C) fell by
    about 2.7 mV at every code (-39 uV/K), so the zero-TC point moved from
    code 2.9 to 1.2 at tt and below code 0 at ss_cold (trim_tc at five
    corners, schematic): tt picked code 1 at 42.0 ppm/C, ss_cold and
    fs_cold code 0 at 86.0 and 99.2 ppm/C. Three parallel strings of three
    (the same W/L again) moved it further and gave 133.3 ppm/C at ss_cold.
    M8 at three units of the strings of two brought tt back to code 2 but
    left fs_cold at 98.9 ppm/C. Two strings of three, W/L two thirds of one
    device and six times its area, put the zero-TC point back at code 3.0
    at tt and within 0.2 codes of the single devices at every corner, so
    each unit and each of M8's four units was built as that group. M9 is left
    at 450 um, because a wider M9 would have taken the same PTAT part back
    from M2 (case 15 of the design review).
57. **The strings of three on the extracted core.** trim_mismatch at the
    five corners with 20 samples each (the row's own seeds, extracted
    core) counted no reversal in any of the 100 samples, against 16
    before. The spread of a code step's change in slope, taken against its
    median over the 20 samples, fell from 0.33 to 0.09 at fs_cold, and the
    smallest such step in any sample is 0.48 of its median there (0.50 to
    0.67 at the other corners), where a reversal needs a step below 0. The
    worst TC after trim is 107.4 ppm/C at fs_cold (106.0 before). Without
    mismatch the operating point at fs_cold, 0 C and code 6 fell back to a
    pseudo-transient solution (VREF 398 mV) on the extraction only, while
    the trim search picked code 2 there, and 1e15 ohm from every inner node
    to VCORE did not cure it. No mismatch sample fell back at any code.
58. **The strings were taken out again.** The sign-off run of the whole
    configuration with the strings of three (extracted core, five jobs on
    8 cores) found three costs that outweigh the reversal count.
    stage_over_leakage_ptype fell from 10.07 to 9.45 at ss_cold, 70 C
    (at least 10), because each unit's two strings put two source
    junctions on VCORE where one device had one. The trim population,
    whose short runs per sample took twice as long with 66 load devices,
    did not finish within sign-off's 30 minutes, so the stretch row was
    not measured and CI could not stay within its 30-minute aim. And the
    pseudo-transient fallback at fs_cold, 0 C and code 6 also came up in
    trim_mismatch (sample 1 at fs_cold, VREF 395 mV at code 6, counted as
    two reversals). The units are single 0.42/0.25 devices again, and
    trim_reversals stays open with the figure of the single devices.

Settling of the core nodes
--------------------------

Each node recovers from a step on its own branch current, with a time
constant of C/g, where g is the node's small-signal conductance to its final
value (I/nVT for a VGS = 0 source or a diode). C and g come from an AC probe
of each node at 10 kHz and 1 mHz around the operating point, and the last
column gives the time to 1% after a 10 us ramp from the startup deck (all
schematic, M1 at 1400 um, M7 at 200 um, the first buffer, code 4).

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

VB was probed again with the present core (M7 at 400 um, the seven trim
units and their decoder) by the same AC probe, at 0 C and
1.4 V at the code that each corner picks (scratch deck, schematic). M7's
current is the device's own drain current at the operating point, and the
start-up column is VB's own time to 1% from the startup bench on the same
copy:

=====  =====  ==========  ========  =======  ========  ========
Node   Case   C (pF)      I (pA)    g        C/g       Start-up
=====  =====  ==========  ========  =======  ========  ========
VB     ss     0.93        4.5 (M7)  157 pS   5.9 ms    18.6 ms
VB     fs     0.93        3.1 (M7)  108 pS   8.6 ms    26.3 ms
=====  =====  ==========  ========  =======  ========  ========

Doubling M7 doubled both VB's capacitance and its conductance, so C/g stays
near the first table's. The trim adds no gate area on VB against the binary
trim, because both have eleven 0.42/0.25 devices in the well, and the decoder
sits on VDD. VREF itself, which sees VB with a weight of about 0.24, is
within 1% after 17.2 ms at fs_cold and 13.4 ms at ss_cold (17.5 ms at fs_cold
with the ramp to 1.95 V), so start-up keeps 7.5 ms of margin against 25 ms.

In the step traces (buffer on a quiet rail) VREG and x move together, and
VREG falls to 1/e of its dip in 1.7 ms at ss and 2.9 ms at fs, about
(C_VREG + C_x)/g with a slow part from the cascode's DIBL. VB, the slowest
node at fs, reaches its start-up band on the 9.5 ms constant, and VCORE, which
sees VB with a weight of about 0.24, follows it. At 1.95 V the buffer adds its
own delay at fs, 0 C with the first buffer. The start-up column and this
paragraph come from runs with that buffer. With the present buffer and the
extracted core the start-up rows give 20.0 ms at 1.4 V and 20.1 ms at 1.95 V
(fs_cold, 0 C, CI sign-off run), short of the 15 ms aim because VB's 9.5 ms
constant at fs and 0 C sets VCORE's settling.

Supply steps
------------

A drop from 1.95 V to 1.4 V, a rise back and a dip through 1.4 V, each with
10 us edges, move VREF by at most 0.64% at fs_cold and 0 C and by 0.18% or
less elsewhere (supply_step, supply_rise and supply_dip rows, every corner at
0 and 70 C, CI sign-off run). The applied step is 0.55 V in every run. On the
schematic the same rows give 0.51%. Without the deep n-well diode in
``swaref``, whose capacitance the extraction also holds, the three rows give
0.71% (scratch copy of this landing without the diode line, extracted core,
the same benches). PSRR at 100 Hz is 56.4 dB at ss_cold, its worst corner
(stretch row, CI sign-off run).

Trim under mismatch
-------------------

The binary trim of the first layout (bit k switched 2^k units) did not hold
under mismatch. A unit's threshold offset moves its subthreshold current by
tens of percent, so in a given part bit 2 could weigh less than bits 0 and 1
together. Under 20 mismatch samples on the extracted core, fs_cold had 3
samples whose VREF was not monotonic in the code and one sample that trimmed
only to 144 ppm/C (limit 120), and sf_hot needed code 7, the end of the range.

The thermometer code fixes the order. Code c selects units 1 to c, so each
step adds exactly one more unit in every part, whatever the units' mismatch,
and the slope and both ends of VREF move the same way at every step. The
trim search prints the number of code steps at which VREF at 0 C, VREF at
70 C or their difference turns against the step from code 0 to code 7, and
the row trim_reversals holds it at zero in every sample.

The trim_mismatch bench at every corner, 20 samples, 1.8 V, on the schematic, gave:

=========  ==================  =========  =========
Corner     Worst TC (ppm/C)    Codes      Reversals
=========  ==================  =========  =========
tt         53.3 (sample 10)    3 to 4     0
ss_cold    83.5 (sample 2)     0 to 2     0
ff_hot     77.5 (sample 7)     6 to 7     0
sf_hot     44.3 (sample 16)    5 to 6     0
fs_cold    101.5 (sample 10)   2 to 4     0
=========  ==================  =========  =========

Every sample meets 120 ppm/C and no sample reverses. fs_cold keeps the least
margin. On the extracted core, in the CI sign-off run with sign-off's own
seeds, the worst samples gave 54.4 (tt), 89.2 (ss_cold), 100.8 (ff_hot),
44.2 (sf_hot) and 106.0 ppm/C (fs_cold), and 16 of the 100 samples counted
one slope reversal (failure 47). The step from one code to the next is still about 60 ppm/C near the
middle of the range (failure 5), and a sample whose zero-TC point falls
half-way between two codes is left with half of it. ff_hot now reaches code
7 in some samples, at 77.5 ppm/C or less.

Without mismatch the same netlist gave, from the trim_tc bench at each corner:

=========  ====  =============  ======================
Corner     Code  TC (ppm/C)     VCORE - VB, max (mV)
=========  ====  =============  ======================
tt         3     34.3           19.4
ss_cold    0     75.3           50.0
ff_hot     6     63.3           -5.1
sf_hot     5     33.0           108.3
fs_cold    2     37.1           -72.1
=========  ====  =============  ======================

tc_typical (34.3 ppm/C at tt), tc_corners and well_forward_bias (108.3 mV at
sf_hot, limit 150 mV) stay met. line_sensitivity gives 306 ppm/V at fs_cold,
70 C, and start-up 17.2 ms at fs_cold, 0 C (17.5 ms with the ramp to 1.95 V)
and 13.4 ms at ss_cold, 0 C (line, startup and startup_top benches,
schematic). The unit devices themselves are those of the binary trim, four in M8
and seven switched, so VB carries the same gate area as before.

Range crossings
---------------

``make crossings`` runs the vref, loop, startup, line and power benches at the
crossings that the ranges allow beyond the five corners. The run of this
landing (extracted core) gave:

==================  ========  ===========  =======  ==========  ==========
Point               VREF mV   error mV     PM deg   start-up    line ppm/V
==================  ========  ===========  =======  ==========  ==========
ss, 0 C, 1.95 V     213.4     0.75         88.5     15.0 ms     98
ff, 70 C, 1.4 V     199.5     0.96         87.3     0.06 ms     150
sf, 0 C, 1.4 V      297.1     0.19         87.7     2.7 ms      112
fs, 70 C, 1.95 V    109.9     1.49         89.0     0.39 ms     313
==================  ========  ===========  =======  ==========  ==========

Every figure holds its row's limit there. The power at ff, 70 C and 1.4 V is
112 nW, which no row limits (the specification holds 80 nW at tt and 27 C).
swaref uses no resistor or capacitor of the kit, so the passives corner moves
nothing but the kit's own devices; ss_cold and ff_hot already carry high and
low passives.

Dips below the range
--------------------

A dip of the supply below vg discharges vg through its own source, whose gate
and p-well sit at vg, so it conducts backwards once VDD is below vg. vg then
recovers on its source's femtoamps. x, the cascode's source, follows vg down
on M1's current, and once x - VREG (M1's drain-source voltage) is used up,
VREG follows as well. The start-up block therefore watches the cascode's
headroom. x and vg are ports of ``swaref_prereg`` and ``swaref_startup`` and
inner nets of ``swaref_core`` (``xcore.x``, ``xcore.vg``), whose ports are
unchanged.

=================  ==========================================
Cell               Ports
=================  ==========================================
swaref_prereg      vdd vreg kick vg x vss
swaref_startup     vdd vreg vb vcore kick vg x vss
=================  ==========================================

In range x - VREG is 139 to 300 mV (fs at 70 C and sf at 0 C, operating
point, schematic). The monitor is a 5T comparator with one 1/1 nMOS on x
against twelve on VREG, a VGS = 0 lvt tail of 400 um (about 12 pA at the cold
corners and 0.2 nA at tt, 27 C) and a pfet mirror from the x side onto
sense. It tips when x - VREG falls to n VT ln 12, 80 to 100 mV. VREG holds
through a dip while x follows vg, so no node of the comparator has to recover
before the trip can fire, which was the flaw of the replica that the first
monitor compared vg with (attempts 40 and 41). When sense falls, an inverter
raises trip, and trip lets a VGS = 0 lvt reference of 80 um flow into a long
pfet diode. The re-lift pfet on vg mirrors it at 40 times. The reference
scales with temperature as the comparator's tail does, so vg rises about as
fast as the comparator can follow and the trip clears before vg has run far
past its working level. vg then settles from above through its diode, as
after power-up. Only gates touch x and VREG, and only the re-lift pfet's
drain touches vg.

For example, after a 100 us dip to 0.6 V at fs and 0 C, x - VREG is still
160 mV at the return and falls on x's 0.8 pF over 7 ms to the trip level.
The trip then lifts vg to 1.098 V (final 1.005 V), and VREF is back within 1%
11.0 ms after the return (scratch run, schematic). No hysteresis is needed.
Once vg is past the trip level nothing pulls it down again, because its own
source only raises it, and the lift's overshoot leaves it above its working
level.

A dip to a few hundred millivolts also drains the buffer's bias node, which
sits on 3.4 pF to VDD and runs on picoamps, and only the kick restores it.
The latch used to clear only when the supply stayed near 0.25 V, because
hold stays a junction drop above a falling supply and the clamp then holds
kick down through the return. An lvt diode from hold into VDD now lets hold
fall with the supply, so a deep dip clears the latch and the kick fires on
the return as at power-up. In range hold sits at VDD and the diode is off.
On the return kick and hold race: the ramp couples kick up while the latch
inverter's pfet recharges hold, and with it the clamp. The pfet (0.42/8)
and the clamp (0.42/7) are long and the diode is 4 um wide, so that the
kick wins from the depths at which the bias node loses its charge (attempt
50). At sf and 0 C the latch now clears after 100 us at 0.27 V and after the
edges alone at 0.12 V, but not 10 mV higher (dip benches, extracted core).

The monitor bench (``python3 -m swaref.monitor``) reads the monitor's supply
current (every start-up device with a drain or source on VDD) and its DC
load on vg (every drain, source, junction and gate current of the start-up
block on vg) from the operating point of the IP. Device currents need the
schematic's device names, so the bench builds the core from its block files,
as the stage-current bench does, and takes only the buffer from the netlist
that sign-off supplies. It therefore runs unchanged beside the extracted
core, and plain ``signoff sim`` at tt, with the drawn core's layout in
place, gave the same figures as the schematic run. The figures (monitor bench, schematic) are:

=========  ============  ============  ============  ==========  =============
Corner     load 0 C      load 70 C     current 27 C  trip at op  switch 70 C
=========  ============  ============  ============  ==========  =============
tt         0.027 fA      75.4 fA       0.124 nA      8 nV        1.14 fA
ss_cold    0.021 fA      72.3 fA       0.061 nA      0.6 nV      0.92 fA
ff_hot     0.031 fA      79.8 fA       0.251 nA      13 nV       1.68 fA
sf_hot     0.018 fA      66.3 fA       0.334 nA      0.4 nV      0.89 fA
fs_cold    0.098 fA      143 fA        0.046 nA      20 nV       2.27 fA
=========  ============  ============  ============  ==========  =============

The trip column is the trip node in the operating point at 0 C, which sits
at VSS at every corner. The model has no gate tunnelling (igcmod = 0), so the
load is the re-lift pfet's channel leakage and drain junction. At 70 C it is
over the 14 fA of the monitor_vg_load row at every corner (attempt 45). A
rerun of the monitor bench at every corner at 70 C gave the same loads.
The switch column is the load with the thick-oxide switch of attempt 53, from
a scratch copy of the schematic that is not drawn.

The in-range rows hold with this monitor, on the schematic at all five
corners at 0 and 70 C: supply_step 0.603%, supply_rise 0.561% and supply_dip
0.603% at worst, startup 17.2 ms and startup_top 17.6 ms (all at fs_cold,
0 C). At tt the IP takes 12.6 nW at 27 C and 71.0 nW at 70 C (power and
power_hot rows), and psrr is 76.8 dB (schematic). With attempts 48 to 50 on the extracted
core at the same points they gave supply_step 0.855%, supply_rise 0.887% and
supply_dip 0.855%, startup 19.9 ms and startup_top 20.0 ms (all at fs_cold,
0 C), 12.9 nW at 27 C and 73.2 nW at 70 C, and psrr 75.2 dB. The monitor
bench at tt then read 0.246 nA at 27 C (monitor_current) and a vg load of
75.4 fA at 70 C, as before, because only the re-lift pfet touches vg. The
other corners' rows of the table above were taken with the 200 um tail.

Dip benches
~~~~~~~~~~~

Four decks share ``bench/dip_fixture.sp``, one a hold: ``dip_edges`` (the
10 us edges alone), ``dip_100us``, ``dip_1ms`` and ``dip_10ms``. The supply
falls from {vdd} to the depth and returns through the step benches' fixture.
Each deck first takes VREF and vg from an operating point at {vdd}. It then
runs a grid from 0 to 1.3 V (0.2 V, or 0.1 V with ``grid=0.1``) and finds by
bisection, to 10 mV, the deepest dip after which vg is not lifted by 0.1 V
above its final value (by the monitor or by the power-up kick). The
bisection starts between the highest grid depth that trips and the grid
depth above it, and a run 20 mV below its result follows unless it has run
already. Every run is a full recovery of 30 ms after the return and writes
its own waveform (for example ``dip_100us_840mv.txt``), so a deck takes 13
or 14 runs on the 0.2 V grid where the earlier deck, which bisected the
whole range before its grid, took 19. ``python3 -m swaref.dip`` reads them all. It fails
when a run is missing, short or unreadable, when the runs beside the
bisection's result are not 10 mV apart, and when VREF never settles, and it
prints recover_ms (the worst run), its depth,
vg's sag at the return in that run, and the bisection result.

The four decks at all five corners at 0, 27 and 70 C on the 0.2 V grid
(signoff sim of the dip benches, schematic) gave the worst recovery in ms,
with its depth, as below. Every point meets 25 ms. The slowest are the
kick's own recoveries when cold (sf_hot at 0 C, 23.6 ms after 100 us at
0.27 V, where the bisection finds the edge of the latch clear) and the
monitor's trip at fs_cold and 0 C, where x needs about 7 ms to fall to the
trip level. The decks took 2013 s of CPU for the 60 runs, 31 to 38 s a
deck on average at one corner and temperature (10 ms hold the longest). The 0.1 V grid of
``make dips`` follows below.

==============  ================  ================  ================  ================
Point           edges             100 us            1 ms              10 ms
==============  ================  ================  ================  ================
tt, 0 C         5.6 (0.08 V)      5.7 (0.60 V)      5.6 (0.20 V)      5.6 (0.20 V)
tt, 27 C        0.8 (0.00 V)      0.8 (0.00 V)      0.8 (0.60 V)      0.9 (0.60 V)
tt, 70 C        0.1 (0.69 V)      0.2 (0.39 V)      0.1 (0.48 V)      0.1 (0.48 V)
ss_cold, 0 C    13.6 (0.08 V)     13.6 (0.20 V)     13.5 (0.20 V)     13.5 (0.20 V)
ss_cold, 27 C   2.0 (0.00 V)      2.0 (0.00 V)      2.0 (0.00 V)      2.8 (0.45 V)
ss_cold, 70 C   0.2 (0.00 V)      0.3 (0.40 V)      0.3 (0.48 V)      0.3 (0.48 V)
ff_hot, 0 C     2.3 (0.20 V)      3.1 (0.60 V)      2.2 (0.00 V)      2.3 (0.60 V)
ff_hot, 27 C    0.4 (0.32 V)      0.4 (0.39 V)      0.4 (0.60 V)      0.4 (0.60 V)
ff_hot, 70 C    0.0 (0.16 V)      0.1 (0.38 V)      0.1 (0.48 V)      0.1 (0.48 V)
sf_hot, 0 C     17.6 (0.14 V)     23.6 (0.27 V)     19.8 (0.34 V)     10.6 (0.42 V)
sf_hot, 27 C    4.2 (0.14 V)      4.8 (0.29 V)      3.6 (0.37 V)      2.9 (0.41 V)
sf_hot, 70 C    0.7 (0.14 V)      0.6 (0.32 V)      0.5 (0.37 V)      0.6 (0.37 V)
fs_cold, 0 C    18.4 (0.48 V)     17.8 (0.20 V)     17.8 (0.20 V)     17.7 (0.20 V)
fs_cold, 27 C   4.0 (0.58 V)      5.4 (0.75 V)      2.6 (0.20 V)      2.7 (0.20 V)
fs_cold, 70 C   0.3 (0.74 V)      0.3 (0.00 V)      0.4 (0.40 V)      0.4 (0.40 V)
==============  ================  ================  ================  ================

``make dips`` (the four decks on the 0.1 V grid at every corner at 0, 27 and
70 C, extracted core, its five corners started side by side with two runs
each, about 11 minutes on 8 cores) gave the worst recovery in ms below,
before attempts 48 to 50.
"never" is a run still outside the band 30 ms after the return. It finds the
same misses as the CI sign-off run on the 0.2 V grid (attempt 46): dips near
the latch clear at sf_hot, 0 C (0.07 to 0.33 V), and the trip's delay at
fs_cold, 0 C, where a 1 ms dip to 0.69 V never settles. On the extracted core a deck takes
50 to 85 s at one corner and temperature with steps of at most 100 us, and
the whole of CI on a fresh clone took 29 and 31 minutes in two runs on
8 cores, over CI's 30-minute aim in the second, the dip decks,
the trim population and trim_mismatch at five corners the longest part.
With the bisection inside the grid's bracket (13 or 14 runs a deck against
19) and the trim search's eight codes in one ngspice session, CI on a fresh
clone with an empty HOME took 21.7 minutes at b2d0a7b on 8 cores.

==============  ==========  ==========  ==========  ==========
Point           edges       100 us      1 ms        10 ms
==============  ==========  ==========  ==========  ==========
tt, 0 C         9.8         11.8        8.5         6.2
tt, 27 C        1.6         1.8         1.4         1.7
tt, 70 C        0.2         0.2         0.1         0.2
ss_cold, 0 C    19.9        22.6        17.4        15.2
ss_cold, 27 C   3.5         3.4         2.6         4.0
ss_cold, 70 C   0.6         0.3         0.4         0.3
ff_hot, 0 C     4.7         9.1         4.8         4.0
ff_hot, 27 C    0.9         1.1         0.7         0.8
ff_hot, 70 C    0.2         0.1         0.2         0.2
sf_hot, 0 C     never       never       never       never
sf_hot, 27 C    7.5         8.3         8.2         4.8
sf_hot, 70 C    0.9         1.0         0.7         0.7
fs_cold, 0 C    27.0        26.7        never       20.1
fs_cold, 27 C   7.4         8.7         4.1         3.1
fs_cold, 70 C   0.8         0.7         0.3         0.4
==============  ==========  ==========  ==========  ==========

With attempts 48 to 50 in place the four decks on the 0.2 V grid at every
corner at 0, 27 and 70 C (signoff sim of the dip benches, extracted core,
three runs at a time) gave the worst recovery in ms, with its depth, below.
Every point meets 25 ms. The slowest are the monitor's trip at fs_cold and
0 C, where x - VREG creeps to the trip level as VREG recovers (22.0 ms after
100 us at 0.64 V), and at sf_hot and 0 C the dips just past the latch clear,
where the buffer's bias node recovers on its own (20.2 ms after 100 us at
0.28 V). The decks that bisect inside the grid's bracket gave the same
figures at fs_cold and sf_hot, 0 C in 13 runs a deck. The 0.1 V grid of
``make dips`` follows the table.

==============  ================  ================  ================  ================
Point           edges             100 us            1 ms              10 ms
==============  ================  ================  ================  ================
tt, 0 C         6.2 (0.00 V)      6.5 (0.60 V)      6.5 (0.35 V)      6.2 (0.20 V)
tt, 27 C        0.9 (0.20 V)      1.2 (0.32 V)      1.3 (0.40 V)      0.9 (0.60 V)
tt, 70 C        0.2 (0.72 V)      0.2 (0.37 V)      0.2 (0.44 V)      0.2 (0.44 V)
ss_cold, 0 C    15.0 (0.00 V)     15.2 (0.00 V)     15.2 (0.00 V)     15.2 (0.00 V)
ss_cold, 27 C   2.2 (0.00 V)      2.5 (0.30 V)      2.7 (0.38 V)      3.0 (0.46 V)
ss_cold, 70 C   0.3 (0.16 V)      0.3 (0.40 V)      0.4 (0.44 V)      0.3 (0.48 V)
ff_hot, 0 C     2.6 (0.20 V)      3.9 (0.60 V)      2.6 (0.40 V)      2.5 (0.20 V)
ff_hot, 27 C    0.5 (0.20 V)      0.7 (0.32 V)      0.7 (0.40 V)      0.4 (0.60 V)
ff_hot, 70 C    0.1 (0.71 V)      0.1 (0.37 V)      0.1 (0.44 V)      0.1 (0.44 V)
sf_hot, 0 C     20.0 (0.13 V)     20.2 (0.28 V)     19.5 (0.34 V)     15.7 (0.40 V)
sf_hot, 27 C    3.7 (0.15 V)      3.7 (0.31 V)      3.5 (0.37 V)      2.3 (0.42 V)
sf_hot, 70 C    0.5 (0.18 V)      0.5 (0.35 V)      0.4 (0.40 V)      0.4 (0.40 V)
fs_cold, 0 C    21.4 (0.48 V)     22.0 (0.64 V)     20.4 (0.70 V)     20.1 (0.20 V)
fs_cold, 27 C   5.0 (0.58 V)      3.1 (0.74 V)      3.0 (0.00 V)      3.1 (0.20 V)
fs_cold, 70 C   0.5 (0.74 V)      0.4 (0.92 V)      0.3 (0.20 V)      0.3 (0.20 V)
==============  ================  ================  ================  ================

``make dips`` on a fresh clone at b2d0a7b (the four decks on the 0.1 V grid
at every corner at 0, 27 and 70 C, extracted core, the corners one after
another with three runs at a time, 9.6 minutes on 8 cores beside a
datasheet run) gave the worst recovery in ms below. Every point meets 25 ms,
the slowest 22.4 ms at fs_cold, 0 C after 100 us.

==============  ==========  ==========  ==========  ==========
Point           edges       100 us      1 ms        10 ms
==============  ==========  ==========  ==========  ==========
tt, 0 C         6.0         6.6         6.3         6.0
tt, 27 C        0.9         1.2         1.3         1.1
tt, 70 C        0.2         0.2         0.1         0.1
ss_cold, 0 C    14.6        14.7        14.7        14.7
ss_cold, 27 C   2.3         2.5         2.4         2.5
ss_cold, 70 C   0.3         0.3         0.3         0.3
ff_hot, 0 C     2.7         4.0         2.6         2.7
ff_hot, 27 C    0.5         0.6         0.7         0.5
ff_hot, 70 C    0.1         0.1         0.1         0.1
sf_hot, 0 C     19.8        20.0        19.3        15.5
sf_hot, 27 C    3.7         3.7         3.4         2.3
sf_hot, 70 C    0.5         0.5         0.4         0.4
fs_cold, 0 C    21.8        22.4        20.8        19.9
fs_cold, 27 C   5.3         3.2         3.0         3.0
fs_cold, 70 C   0.5         0.3         0.3         0.3
==============  ==========  ==========  ==========  ==========

Monitor attempts
~~~~~~~~~~~~~~~~

39. **The pair's mirror had no headroom at 1.4 V.** With a pMOS mirror on the
    pair, the pair's common node sits one VGS below vg (about 0.7 V) and the
    mirror's diode needs 0.7 to 0.8 V at ss and 0 C, so at 1.4 V both drains
    collapsed. The operating point at ss_cold landed with the monitor holding
    vg at 1.26 V (scratch run, schematic). Fix: a VGS = 0 lvt load on the
    replica side in place of the mirror, with the vg side's drains on VDD.
40. **The trip came late and held vg at VDD.** With the load, a 100 us dip
    tripped the monitor 10 to 25 ms after the return at ss_cold and fs_cold,
    0 C, because the replica recovers on its source's 0.14 pA (its
    capacitance cannot shrink without letting a 0.55 V supply rise couple it
    past the offset), and the trip then cleared on a 0.7 pA sink. vg sat at
    VDD for the rest of the run, its diode pushed VREG to 0.88 V and VREF
    stayed 11% high (fs_cold, 0 C, 0.5 V dip, scratch run, schematic). At
    tt, 27 C the 0.6 V dip never settled (dip_100us bench, schematic).
41. **A faster clear was not enough.** A 10 um sink and no capacitor on trip
    gave 28.2 ms at 0.76 V at tt and 0 C, and at fs_cold and ss_cold, 0 C the
    0.6 and 0.71 V dips still never settled (dip_100us bench, schematic). The
    replica's recovery and the pulse length of the re-lift are the open
    parts: the re-lift must end within about a millisecond, well before the
    comparator's own response at the cold corners.
42. **The headroom monitor left deep dips to the kick, which did not fire.**
    Sensing x against VREG with the mirrored re-lift met 25 ms at 0 C at
    every corner and hold except dips to 0 to 0.3 V at tt, ss_cold and
    sf_hot, which never settled (edges to 0 V at tt and sf_hot, 30 mV at
    ss_cold, 100 us at 0.1 V and 1 ms at 0.28 V at sf_hot; dip benches, 0 C,
    schematic). In those runs vg, VREG and VCORE were back within 8 ms, but
    VREF stayed 1 to 6% low, because the buffer's bias had lost its charge
    and the latch had not cleared (tt and sf_hot, 0 C, edges to 0 V, scratch
    runs, schematic).
43. **A kick on every trip moved the operating point.** A pfet (2/0.5) from
    VDD onto kick, driven from trip through an inverter, was meant to fire
    the kick whenever the monitor trips. The operating point then no longer
    landed at the working point (VREF 0.242 V against 0.206 V at tt and
    0.387 V against 0.114 V at fs_cold, 0 C), and at sf_hot, 0 C the trip
    was too short to flip the latch (scratch runs, schematic). It was taken
    out.
44. **The latch now clears in a short deep dip.** The lvt diode from hold
    into VDD lets hold fall with the supply. At 0 C every hold then met
    25 ms at every corner, the worst 23.6 ms at sf_hot after 100 us at
    0.27 V (dip benches, schematic), and 27 and 70 C stayed under 5.4 ms.
45. **The vg load row cannot be met with a diffusion on vg at 70 C.** The
    re-lift pfet (0.42/0.5) carries 78 fA of channel leakage and 66 fA of
    drain junction at fs_cold and 70 C, 143 fA in all, while at 0 C the load
    is under 0.1 fA at every corner (monitor bench, schematic). The first
    monitor's bench summed the channel current alone, so its figures of 1.5
    to 8.6 fA left the junction out. A minimum drain diffusion's junction is
    over the 14 fA budget by itself at 70 C, where vg's source gives 15 pA
    at fs_cold, so the row stays open.

46. **On the extracted core the cold corners miss.** The sign-off runs of
    the drawn monitor (all four dip decks, five corners, 0, 27 and 70 C,
    0.2 V grid, extracted core, and the CI sign-off run alike) met 25 ms at 27 and 70 C and at tt, ss_cold
    and ff_hot at 0 C, but gave 27.0 ms (edges), 26.7 ms (100 us) and a 1 ms
    dip to 0.69 V that never settled at fs_cold, 0 C, and dips to 0.07 to
    0.33 V at sf_hot, 0 C that never settled at any hold. On the schematic
    the same points gave 17.7 to 18.4 ms and 10.6 to 23.6 ms. The
    extraction adds wiring capacitance on x and on the latch, so x falls to
    the trip level later when cold, and the sf_hot failures sit at the edge
    of the latch clear that attempt 44 added, where the bisection puts its
    full runs. The rows stay open. A higher trip level (a ratio above 12)
    would fire earlier but leaves less room to the 139 mV of headroom at
    fs and 70 C; neither it nor the latch edge has been tried yet.
48. **sense was drawn between trip and mirror.** Probes of the extracted core
    at fs_cold, 0 C (1 ms dip to 0.69 V) showed x - VREG settling near 55 mV
    within 10 ms of the return, under the trip level, while sense took until
    25 ms to fall to the inverter. Its buses ran beside trip's and mirror's
    in all three bands, 8.2 fF to trip and 4.2 fF to mirror, and both
    couplings push sense back up as it falls (trip through the inverter's
    gain). The trip then held vg up so long that the re-lift pushed VREG
    44 mV high. Fix: the bands were reordered so that sense lies beside vreg,
    vss, x, bias and common, which move with it or not at all, and trip lies
    beside mirror, where its coupling speeds the trip. sense to trip fell to
    1.9 fF and sense to mirror to 1.6 fF. The 0.69 V dip then recovered in
    23.8 ms and edges alone in 25.6 ms (dip_1ms and dip_edges, fs_cold, 0 C,
    extracted core).
49. **The comparator was too slow near its trip level.** Close to the level
    only a fraction of the tail pulls sense down, and at fs, 0 C VREG
    recovers slowly after the return, so x - VREG creeps past the level. In
    a scratch copy of the extraction, twice the tail gave 18.0 ms and trip
    inverter gates of 0.5 um gave 23.6 ms against 25.6 ms (edges alone to
    0.47 V, fs_cold, 0 C). Fix: both, 20 tail devices of 20/0.5 and a 0.42/0.5
    inverter. The drawn change gave 21.4 ms (edges), 22.0 ms (100 us) and
    20.4 ms (1 ms) at fs_cold, 0 C (dip benches, extracted core).
50. **At sf and 0 C the latch did not clear where the buffer's bias was lost.**
    After 100 us at 0.21 V, hold was 0.375 V at the return, the clamp held
    kick to 0.32 V while the ramp lifted hold, and the buffer's bias node
    sat at 1.07 V (0.75 V in range) with VREF 3 to 6% low. The monitor
    tripped and lifted vg, but only the kick restores that node. Scratch
    copies of the extraction with a 0.42/2 or 0.42/4 clamp, a 0.42/4 latch
    pfet, a 2 um diode, the pfet and diode together, or no hold capacitor
    all still failed at 0.24 V. The clamp (0.42/4), pfet (0.42/4) and diode
    (2 um) together cleared it, and the drawn change gave 29.1 ms after
    100 us at 0.25 V and 26.3 ms after the edges alone at 0.11 V, the depths
    just past the new clear. A 0.42/8 clamp and pfet with a 4 um diode gave
    17.6 and 17.5 ms in a scratch copy. Fix: pfet 0.42/8, diode 2 x 2/0.5
    and clamp 0.42/7, the longest that leaves x's riser within the
    pre-regulator's x bus. The kick through a 0.55 V supply rise grew from
    0.21 to 1.42 mV and supply_rise from 0.880 to 0.884% (fs_cold, 0 C,
    extracted core, 0.42/4 clamp and pfet). With the final sizes kick_mv is
    at most 3.5 mV (ss_cold, 70 C), and the step, start-up, power and psrr
    rows hold (below). The four dip rows are met at every point on the
    extracted core (table above).
51. **Magic refuses a drain ringed by its gate.** A drain island on vg with
    gate on all four sides has no field edge, so its junction is the area
    and the gate edge alone. Magic's full rules allow only rectangular
    gates (poly.11), which rejects a poly ring around the island and also a
    cross of four 0.42 um gates around a 0.42 um island, whose gates touch
    at the island's corners. A 0.43 um island parts the gates but puts
    their end caps beside the island's corners (poly.4). Magic also gave
    each of the cross's four devices half of the island (ad 0.0882,
    pd 0.84), because it splits a terminal among the devices that take it
    as drain and again among those that take it as source. On the models
    the cross with each device's true share (0.42/1.5, ad 0.0441, pd 0.42)
    leaks 9.9 fA at fs, 70 C and 1.95 V with the drain at 1.0 V (5.0 fA at
    L = 2 um), against 145 fA for the present lift (scratch runs, model).
    Its long gates carry 219 pA in the tripped mirror at fs, 0 C against
    the present lift's 648 pA, because the 0.5 um lift gains from its short
    channel, so it would also need three times the reference.
52. **A drain shared between two fingers still leaks 40 fA.** Its field
    edge is the two ends of the 0.29 um strip. Two 0.42/2 fingers with
    Magic's halves of the strip (ad 0.0609, pd 0.71) leak 40.5 fA at fs,
    70 C and 1.95 V, and 43.0 fA at L = 1.5 um (scratch runs, model), with
    half the present drive.
53. **A thick-oxide switch in series meets the load on the schematic.** The
    drain junction of a pfet_g5v0d10v5 leaks under 1 fA at fs and 70 C
    (0.42/4: 2.3 fA in all, 0.42/2: 5.4 fA, scratch runs, model). As the lift
    itself it is too weak: with a thick 0.42/20 diode a 0.42/2 lift carries
    48 pA at fs, 0 C against 648 pA. Placed instead as a switch between the
    present lift and vg, 0.42/4 with its gate on trip through a new
    inverter, it leaves the lift's drive as it was. In a scratch copy of the
    schematic the monitor bench gave a load at 70 C of 1.14 fA (tt),
    0.92 fA (ss_cold), 1.68 fA (ff_hot), 0.89 fA (sf_hot) and 2.27 fA
    (fs_cold), 0.011 fA at fs_cold, 0 C, and 0.247 nA of monitor current at
    tt, 27 C. At tt, 0 C the operating point failed every stepping method,
    because the node between the lift and the switch sits between two off
    devices. The switch is not drawn (it needs its own well under the thick
    oxide marker), and no dip, step or start-up deck has run with it, so
    the netlist keeps the single lift.

Buffer layout
~~~~~~~~~~~~~

54. **The buffer's long fingers were too far from a well tap.** The first
    drawing tapped both n-wells only along their top edge, above the bus
    band. The pair's 20 um fingers and the 20/20 bias capacitor then reached
    more than 15 um from an n tap, and Magic reported seven LU.3 errors
    (``signoff run signoff/swaref_buffer.toml --only drc``). Fix: an n tap
    column at each end of the pair, tied to tail, and at each side of the
    capacitor, tied to vdd. DRC is clean, and the area grew from 3033 to
    3089 um2.

Floorplan of the whole IP
~~~~~~~~~~~~~~~~~~~~~~~~~

59. **Met3 lanes over M1 put VDD onto VREG.** The first floorplan crossed
    vdd, vreg and kick from the column to the pre-regulator in met3 over M1's
    fingers. The wiring from VDD to VREG came to 4.6 fF and from kick to VREG
    to 4.8 fF, against 1.8 and 2.0 fF in one column, and the kick lane alone
    carried 3.8 fF. The column's vdd trunk, 3 um from the ring of M1's well,
    added about 1.1 fF (scratch Magic extractions of the core's GDS, with
    one piece removed at a time). Fix: vdd crosses between the two deep
    n-wells, and a VSS line stands between the ring and the vdd trunk, which
    gives 2.13 fF. The kick lane stays over M1, because kick sits at VSS
    after start-up and moves by at most 3.5 mV in a step.
60. **VCORE's line to the buffer crossed the start-up block's buses.** Drawn
    first as the vcore trunk extended in met2 up through the start-up block
    into the buffer's vin trunk, it took 0.234 fF from VDD, 0.278 fF from
    kick and 0.275 fF from hold onto VCORE (coupling.py, whole IP). The line
    crosses three vdd buses and two kick buses of the start-up block and
    above them ran 2.2 um from hold's trunk. The vreg trunk extended beside
    it as a shield took hold down to 0.004 fF but left VDD at 0.209 fF and
    kick at 0.270 fF. Fix: the line runs in met3 over the VSS shields
    described above, and kick reaches the buffer from the right instead of
    down a trunk beside vin. VDD now gives 0.089 fF, kick 0.194 fF and hold
    0.049 fF.
61. **The met3 line first shorted the jumpers.** Drawn straight up in met3,
    the line met the met3 lanes of x and vg in the gap, and LVS of
    swaref_ip reported vcore, vg and x unmatched. It now crosses them in
    met2.
62. **A line right of the trunks took more kick.** Rising 1.75 um right of
    hold's trunk, over a 1.3 um VSS shield resting on the start-up block's
    vss buses, the line took 0.434 fF from kick, because the first strip of
    the start-up block's leaker, just past the shield, is on kick (scratch
    extraction). It was not kept.
63. **The wide shield broke a spacing rule.** The shield is 3.4 um wide
    where it widens, and met2 over 3 um wide needs 0.28 um of space
    (m2.3b). It sat 0.15 to 0.2 um from the ends of the vb trunk and the
    met2 hop and from hold's trunk, and KLayout reported four errors. Fix:
    0.35 um.

Open cases
----------

These stand in ``signoff/pending`` with their figures.

* At ss and 0 C the p-type stage carries 3.88 pA, under the review's floor of
  4 pA (stage_currents bench, core schematic, CI sign-off run). Three
  attempts are recorded. M7 and M6 doubled met the n-type stage's floor
  (failure 31). Halving the source diffusion broke the TC rows (failure 32).
  M9 from 450 to 475 um gave 4.03 pA but moved tc_typical from 34 to
  47 ppm/C, 13 ppm/C of the row's margin for 4% of current, so it was not
  kept. Start-up, which the floor protects, is met at 20.0 ms.
* At fs and 70 C the n-type stage carries 6.1 times the junction current on
  VB, and at ss and 70 C 8.1 times (rule: at least 10 times). Most of that
  current is M7's own source junction, which grows with M7's width as its
  channel does, and the junction areas are held by the TC (failure 32). The
  TC rows that this rule protects are met.
* At 70 C the monitor's DC load on vg is 66 to 143 fA (monitor bench,
  schematic) against 14 fA, most of it the re-lift pfet's drain junction
  (attempt 45). At 0 C, where vg's source is weakest, it is under 0.1 fA.
  Magic allows no gate around the drain (attempt 51) and a shared drain
  still leaks 40 fA (attempt 52). A thick-oxide switch in series met the
  row at every corner on a scratch schematic (attempt 53), but its
  operating point at tt, 0 C, its layout and its dip runs are open.
* trim_reversals counts one slope reversal in 16 of 100 samples on the
  extracted core (failure 47). trim_mismatch itself holds in every sample.
  A later sign-off run of the configuration, after the monitor's and the
  buffer's changes (extracted core, single units), counted reversals in 2 of 100 samples, both at fs_cold, where the
  operating point at 0 C and code 6 or 7 fell back to a pseudo-transient
  solution with vg near VDD, VREG at 0.80 V and VREF at 384 mV (sample 19,
  six reversals). A nodeset of vg or kick did not steer it back. The same
  state is the likely cause of that run's population figure of
  18065 ppm/C. In the CI sign-off run at d874a31 no trim search fell back,
  six of 100 samples counted one reversal each, and the trim population
  gave 180.5 ppm/C (stretch limit 100) from seed 189, whose short runs
  fell back to a pseudo-transient operating point and gave code 1 and
  VREF 238.8 mV. The other 199 samples reach 67.4 ppm/C at worst (seed 3),
  and the mean of all 200 is 41.1 ppm/C. With vg's nodeset in the trim fixture
  the CI sign-off run at b2d0a7b had no sample fall back: the population's
  worst is 67.4 ppm/C (seed 3, mean 40.3, 95th percentile 57.5 ppm/C,
  none over 100), against the aim of 70 ppm/C, and the trim searches gave
  the same six single reversals as before. vg's source and diode carry femtoamps at 0 C, within a few
  times gmin, so the operating point there is poorly conditioned, while
  the start-up and dip benches, which reach the state from a supply ramp,
  settle to the working point.
* buffer_error_mismatch reads 5.60 mV in sample 27 of 50 at tt, 27 C
  (limit 5 mV) in the same run, against 4.07 mV at worst in earlier CI
  runs with the same buffer sizes. The 50 errors have a mean of 1.44 mV and
  a spread of 1.16 mV, so one sample near three times the spread is within
  the draws, and the row needs a pair of lower offset, which has not been
  tried.
* The project's rows have not moved onto the whole IP's extraction yet.
  With swaref listed as the configuration's one cell, single bench runs
  (extracted IP) gave supply_step 1.124% at tt, 0 C and 2.03% at fs_cold,
  0 C, against 0.469% and 0.822% with the extracted core and the buffer's
  schematic. VREG moved by the same 6 to 7 mV in both, but the buffer's
  tail moved 13.3 mV against 3.4 mV. Scratch copies of the extraction
  traced it to the buffer's bias node: its drawn wiring holds 13.9 fF to
  VSS and 5.2 fF to the tail, while the 20/20 pfet to VDD, barely inverted
  at a VSG of about 0.5 V, gives only about 1 pF, so the tail's VSG fell
  17.4 mV in the step against 1.1 mV on the schematic and recovered on the
  bias diode's picoamps. An lvt bias capacitor and a VDD bus beside the
  bias bus gave 1.36% at fs_cold, 0 C and 0.80% at tt, 0 C, but
  pfet_01v8_lvt is not among the devices that the specification allows, so
  that change and the move were taken back. Removing every coupling of the
  bias node but VDD's still left 0.95%. A larger bias capacitor of allowed
  devices, or the bias wiring kept off the substrate, is the next step.
* A supply ramp much slower than 10 us couples too little onto kick, and vg
  and the buffer's tail then come up on their sources alone. That case is
  not a bench yet.

Model
-----

The Verilog-A model (model/swaref.va) is fitted at each corner to block runs
on the extracted core (swaref.fit): the pre-regulator at four supplies, the
n-type stage with VREG forced, the p-type stage with VREG and VB forced at four
VB points and every code, and the buffer with VCORE forced. A forced node is
driven through a resistor that the run switches between 1 mOhm and 1e18 Ohm.

The model decodes the three pins into the seven unit selections with the same
smooth logic as its pins (unit 3, for example, is 1 - (1 - b2)(1 - b1 b0)),
and each unit carries its own load, near one M8 unit, with an exponential
drift against temperature. The loads come from load runs of their own: with
VREG, VB and VCORE forced, the current into VCORE is read at every code at
0, 35 and 70 C, and code c adds 4 (I(c) - I(0)) / I_M8 units, where I_M8 is
M8's share of I(0). A second run with VB 60 mV higher scales the units'
current alone, which separates M8 from M9's current and VCORE's junctions.
Unit k's load is then what code k adds beyond code k - 1, and the trim slope
and bend follow from the p-type runs by a linear fit with the loads held. The
weights no longer trade a common scale against the slope, which set most of
the old weight figure.

The model bench at each corner (schematic, every
code at 1.8 V, 0 to 70 C in 5 C steps) gave:

=========  ===============  ====================  ==================
Corner     Error, 8 codes   Error, 1.4, 1.95 V    Unit loads
           (mV)             (mV)                  (M8 units)
=========  ===============  ====================  ==================
tt         0.076            0.075                 0.999
ss_cold    0.086            0.076                 0.997
ff_hot     0.073            0.078                 0.999
sf_hot     0.123            0.104                 0.993
fs_cold    0.189            0.186                 1.000
=========  ===============  ====================  ==================

The seven unit loads agree within 0.0001 of each other at every corner, so
one figure stands for them. model_agreement (1.5 mV) is met at every corner.

The datasheet run model (make datasheet, model against the extracted core and
the schematic buffer, every code at 1.8 V, 0 to 70 C in 5 C steps) gave a
largest error of 0.067 mV at tt, 0.086 at ss_cold, 0.078 at ff_hot, 0.109 at
sf_hot and 0.198 mV at fs_cold. At 1.4 and 1.95 V at code 3 the same run gave
0.054, 0.068, 0.066, 0.074 and 0.149 mV. The model's TC after trim agrees with
the extracted one within 2 ppm/C at four corners; at fs_cold it reads 49.7
ppm/C against 63.4, which at a VREF of 119 mV is a difference of 0.12 mV over
70 C, inside the model's error there.

Failures while fitting:

* A trim bit's weight was first a constant. Under mismatch the model then
  missed the transistors by up to 0.77 mV at code 3 with a PTAT trend, because
  a unit's threshold offset scales its current by exp(-dVTH/(n VT)). Each bit
  now carries an exponential slope of its weight against temperature, and the
  error of seed 1 fell to 0.16 mV.
* The weights were first fitted by alternating between slope and weights. On
  a synthetic curve with a unit on the wrong bit it ended at 2.77 units
  against 3 after 30 passes, because it creeps along the direction that trades
  the weights' scale against the slope. A damped Gauss-Newton step on all nine
  trim parameters followed the alternating start until the load runs
  replaced both.

Trim population
---------------

Each sample's mismatch terms come from short block runs of that sample at 0,
35 and 70 C, taken less the same short runs without mismatch, and move the tt
model's parameters. Eight seeds checked against the transistor trim search
(scratch runs, extracted core, tt) gave the same code in seven and TC within
-7 to +9 ppm/C, the model reading high in six of eight (for example seed 6:
33.4 ppm/C on transistors, 42.6 on the model). The sign-off run of CI
(trim_population at tt, 200 samples, model with terms from the extracted core)
gave a worst TC after trim of 98.0 ppm/C against the stretch limit of 100,
and ran in about 8 minutes on 4 workers. make mc-trim on a fresh clone, after
its CI run, gave the same 98.03 ppm/C (seed 133) in 6 minutes, with 125
samples at code 3, 71 at code 4 and 4 at code 5. make datasheet then took
under 3 minutes with sign-off's values in place and wrote doc/datasheet.md
and every plot exactly as committed.

With the seven-unit trim each sample's terms also hold its seven unit loads,
from the same load runs as the model's at 0, 35 and 70 C, so a sample's unit
mismatch reaches its model directly. trim_population at tt (200 samples,
schematic, 3 workers) gave a worst TC
after trim of 68.8 ppm/C (seed 84) against the stretch limit of 100, a mean
of 40.7, a sigma of 10.1 and a 95th percentile of 58.6 ppm/C. 88 samples
picked code 3, 105 code 4, 6 code 5 and 1 code 6. The run took 14 minutes
and 39 minutes of CPU. On the extracted core the CI sign-off run gave
67.3 ppm/C, and with the monitor of attempts 48 to 50 and vg's nodeset
the CI sign-off run at b2d0a7b gave 67.4 ppm/C (seed 3). make mc-trim on
the same fresh clone gave the same 67.43 ppm/C (seed 3), a mean of 40.3 and
a 95th percentile of 57.5 ppm/C, with 1 sample at code 1, 106 at code 3, 87
at code 4 and 6 at code 5. The bench runs a worker
on every core that it may use, because it is the longest bench of a
sign-off run.

With the binary trim the trim_weights figure was 3.0% at tt and 9.57% at
ff_hot in the CI sign-off run, most of it a common scale of the three bit
weights that the fit traded against the slope. It now prints the worst error
of a unit's load against one M8 unit, or of a code's load against its units,
and the seven loads. It reads 0.10% at tt, 0.22% at ss_cold, 0.05% at ff_hot,
0.73% at sf_hot and 0.01% at fs_cold (trim_weights bench, schematic, NAND
decoder), in about 9 s a corner.

The planted fault trim_weight wires unit 5's gate to gate4, so that code 4
adds two units and code 5 none. On a scratch copy with that change the
bench read unit 4 at 1.94 to 2.00 units and unit 5 at the floor of 0.001, a
weight error of 99.9% at every corner.

Output noise
------------

The first .noise runs solved at a false operating point (VREF 392 mV, about
1 uA of supply current at tt) with no error printed. In a noise analysis the
kit's devices get internal drain and source nodes, tied with 1000 S when the
series resistance is zero, and the buffer's nrd=0 nrs=0 devices then do not
settle at abstol 1e-17. The noise runs use a copy of the netlist in which the
buffer takes the kit's default nrd and nrs, and each run's operating point
must match the signed-off netlist's within 0.1 mV (worst seen 2.3 uV).
