Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan at the worst corner and reported
only faults they could show. Later readings of the plan added the cases at
the end of the table, the last of them (cases 15 to 19) after the model and
the datasheet, on dips below the supply range, the trim under mismatch and
the whole IP drawn. The plan was fixed for each fault and no limit was
eased. Figures below come from the schematic, from the runs named in the
last column.

Every case is covered by a row of ``signoff run signoff/swaref.toml``, which
CI runs on every landing, or by a run named in the last column. The figures
are those of the CI sign-off run of this landing unless the column names
another run, and they come from the extracted core with the buffer on its
schematic unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet_01v8 at VSG = 0 as the top device of the p-type stage carries
       about 1e-18 A per square, less than its own drain leakage, so VCORE
       would be set by junctions and take seconds to start.
     - blocks start-up and both TC rows
     - M9 is a VGS = 0 nfet_01v8_lvt and the p-type stage is a pMOS-load 2T.
       Each stage must carry at least 10 times the junction current on its
       output.
     - Tables and ``swaref.size``; startup row; stage_floor and
       stage_over_leakage rows (core schematic): at ss, 0 C the n-type stage
       carries 4.5 pA and the p-type stage 3.9 pA, under the 4 pA floor. At
       fs, 70 C the n-type stage carries 6.1 times its junction current (8.1
       at ss, 70 C). Both misses stand in signoff/pending after three
       recorded attempts.
   * - 2
     - With both 2T devices pfet_01v8 the threshold terms cancel, the stage is
       pure PTAT (about 3200 ppm/C at 200 mV) and the trim cannot reach zero.
     - blocks both TC rows
     - The first-order balance comes from the load's threshold against M9's,
       with M8 L = 0.25 um and the M9 width landing the zero-TC point near the
       middle code at tt.
     - ``swaref.size`` output in the design notes; tc_typical (36.3 ppm/C at
       tt, code 3) and tc_corners (at most 65.4 ppm/C) rows.
   * - 3
     - An inverter on VREG cannot hold an unselected trim gate at VREG, so
       every unit is on at every code.
     - blocks both TC rows
     - Each unit gate goes to VSS or VREG through nfet_01v8 switches driven
       from VDD-level bits and an inverter on VDD.
     - off_gate row, codes 0 to 7 to 0 at every corner: worst unselected gate
       0.12 uV from VREG (sf_hot); the vref bench prints off_gate_mv too.
   * - 4
     - With 100 mV across M7 and M9 the rejection from VREG is only about 25
       at 70 C, so the planned 5 mV of VREG movement costs 2300 ppm/V.
     - blocks line_sensitivity
     - VREG sits 300 mV or more above VCORE and VB, M1 is a self-cascode, and
       M7 and M9 use L = 0.5 um against DIBL.
     - line row, which prints vreg_move_mv (at most 313 ppm/V, at fs_cold and
       70 C).
   * - 5
     - A VGS = 0 source is mostly its own capacitance, so at ss, 0 C every
       node takes tens to hundreds of milliseconds to come up.
     - blocks start-up at 0 C
     - A start-up kick couples the supply ramp onto three nMOS devices that
       lift VREG, VB and VCORE, and turns itself off once VB is up.
     - startup row, which prints each node's settling time (worst 20.0 ms at
       fs_cold, 0 C).
   * - 6
     - ngspice's default gmin and abstol hide femtoamp junction currents and
       put about 18 ppm/C into the TC.
     - blocks the truth of the TC rows
     - gmin = abstol = 1e-17 in the configuration, 1000 times below the
       smallest branch current.
     - gmin_shift row: the operating point repeated with both at 1e-20 moves
       no node by more than 1.3 uV (ss_cold).
   * - 7
     - VB rises with temperature while VCORE is trimmed flat, so the load's
       forward bias is largest when cold.
     - blocks well_forward_bias
     - VB is sized so VCORE - VB stays under 150 mV from 0 to 70 C.
     - well_forward_bias row over 0 to 70 C at every corner (worst 108 mV at
       sf_hot).
   * - 8
     - A small input pair needs too much VSG for the buffer's headroom at 1.4 V
       and 0 C.
     - costs margin
     - Input pair W/L = 20 in its own well, VREF at most 350 mV.
     - buffer_error row at ss_cold.
   * - 9
     - Millivolt allotments at a 100 mV window bottom and 50-sample sigma make
       the mismatch row fail by chance.
     - costs margin
     - Allotments as fractions of VREF, sigma/mean designed below 2.5%.
     - vref_spread (0.0209) and vref_corners rows.
   * - 10
     - The step budget let VREG dip by 55 mV and asked for decoupling
       capacitors on VB and VCORE, which would have settled in 20 to 70 ms on
       their picoamp currents.
     - blocks the step rows and start-up
     - No capacitor on VB or VCORE. VREG is isolated by a cascode from VDD to
       M1 whose gate sits on a small 2T with 1.9 pF, so the two dividers
       multiply, and the kick lands VREG above its final value.
     - supply_step, supply_rise and supply_dip rows at every corner, 0 and
       70 C: at most 0.64% (fs_cold, 0 C; 0.71% without the deep n-well
       diode). startup 20.0 ms and startup_top 20.1 ms. Settling table in the
       design notes.
   * - 11
     - The start-up kick fired again on every supply rise and pushed nanoamps
       into VB and VCORE for milliseconds.
     - blocks the rise row
     - The kick is a latch: once VB is up, a clamp with the full supply on its
       gate holds kick at VSS, and neither state has a DC path.
     - supply_rise and supply_dip rows, which print kick_mv: at most 0.3 mV
       after the step, against 520 mV before, and 3.5 mV with the longer
       clamp of the latch clear (design notes, monitor attempts).
   * - 12
     - On a supply drop the buffer's bias node followed half the step, its
       tail current fell about a thousandfold, and the tail node, the input
       pair's well, pulled VCORE through the pair's gate-to-well capacitance.
     - blocks the drop row
     - The bias node's capacitance goes to VDD (about 440 times that to VSS),
       and the tail starts from the core's kick.
     - supply_step and supply_dip rows, which print tail_dev_mv and
       buffer_dev_mv; with the core on a quiet rail (a scratch deck) the
       buffer moves VCORE by at most 0.53 mV.
   * - 13
     - LVS could not match the planned layout: Magic extracts a deep n-well's
       junctions as capacitance only, netgen does not ignore the kit's
       diodes, and M7's and M9's shared row mixes two blocks.
     - blocks every extracted-core row
     - swaref_core is drawn and listed as one cell whose schematic is the
       list of block files. The deep n-well diodes sit in the benches'
       fixtures beside the swaref instance, with their drawn areas.
     - ``signoff run signoff/swaref_core.toml``: zero DRC errors in KLayout
       and Magic, LVS match, core_vcore 212 to 225 mV; the rows on the
       extracted core in the CI sign-off run.
   * - 14
     - The step bench dropped to {vdd}, so at the corners where {vdd} is
       1.95 V it applied no step, and start-up at the top supply had no row.
     - hid failures of the step and start-up rows
     - The drop row sets at = {vdd = 1.4}, the rise row at = {vdd = 1.95},
       each bench prints the step it applied, held by a row to at least
       0.5 V, and startup_top repeats the start-up row at 1.95 V.
     - supply_step_applied, supply_rise_applied and supply_dip_applied rows
       (0.55 V in every run); startup_top row (20.1 ms at fs_cold, 0 C).
   * - 15
     - Wider trim units, with M8 and M9 scaled to match, were the first cure
       for unit mismatch. pfet_01v8 has a strong inverse narrow-width effect
       and other model bins above 1.68 um, so a 2.5 um unit has an onset
       about 0.1 V higher. VCORE - VB would pass the 150 mV limit at sf_hot,
       a six times wider M9 would starve M2 at fs and 0 C, and the gate area
       would add about 0.1 pF on VB.
     - blocks well_forward_bias, the TC rows and line; costs start-up margin
     - The unit stays 0.42/0.25. The pins are decoded into seven equal units
       switched as a thermometer code by static NAND gates on VDD, so each
       code step adds one unit in every part. VB's capacitance is in the
       settling table of the design notes.
     - trim_mismatch at five corners, 20 samples each (worst 106.0 ppm/C at
       fs_cold), and trim_reversals (one slope reversal in 16 of 100
       samples, open, failure 47 of the design notes; units of two strings
       of three devices met it but were taken out, failures 55 to 58);
       well_forward_bias (108.3 mV at sf_hot);
       startup (20.0 ms at fs_cold, 0 C).
   * - 16
     - A monitor that watches VB or VREG trips tens of milliseconds late,
       because only vg loses its state during a dip.
     - blocks dip_recovery
     - The start-up block senses the cascode's spare headroom, x - VREG,
       with a ratioed pair whose gates alone touch x and VREG. VREG holds
       through a dip while x follows vg, so no replica has to recover
       before the trip fires (a replica of vg's 2T, tried first, recovered
       on its own femtoamps and tripped 10 to 25 ms late). A tripped monitor
       lifts vg with a current that scales as the comparator's tail does,
       and an lvt diode lets the kick's latch clear in a short deep dip.
     - dip_recovery rows: met at every corner at 27 and 70 C and at
       tt, ss_cold and ff_hot at 0 C; open at fs_cold, 0 C (27.0 ms) and at
       sf_hot, 0 C, where dips near the latch clear never settle (attempt
       46 of the design notes); every point met on the schematic;
       monitor_current row (0.124 nA at tt, 27 C) and monitor_vg_load row (143 fA at fs_cold, 70 C against
       14 fA, open: the re-lift pfet's drain junction alone leaks 66 fA
       at 70 C, while at 0 C the load is under 0.1 fA).
   * - 17
     - One VGS = 0 delay cannot time the ready output over temperature, and a
       dip can droop VREF through the buffer's tail while ready stays high.
     - blocks ready_early or ready_late
     - ready is timed by replicas of the settling mechanisms and cleared
       when the tail node falls.
     - Not built yet: ready follows the drawing of the whole IP.
   * - 18
     - With swaref drawn, its LVS schematic would hold the deep n-well diode
       that the extraction lacks, and listing only the leaves would leave the
       top's wiring out of every row.
     - blocks LVS of swaref_ip; hides step-row failures
     - Once drawn, swaref is the one cell that swaref.toml lists; the deep
       n-well diodes move into the benches' fixtures; each swinging route
       couples at most about 0.2 fF onto VCORE and VB.
     - LVS of swaref_ip matches with the diodes in bench/deep_wells.sp. VDD,
       kick, the trim pins and the core's inner swinging nets couple at most
       0.194 fF (kick onto VCORE) onto VCORE and VB on the whole IP's
       extraction (``python3 layout/coupling.py``). The buffer's bias node,
       which follows VDD, puts 0.287 fF onto VCORE, 0.249 fF of it inside
       the buffer cell. The project's rows still run on the core's extraction.
   * - 19
     - A dip bench on a fixed 0.1 V grid can step over the failure, which sits
       in a narrow band of depth just short of the monitor's trip, and a
       failed meas carries its old value from one depth to the next.
     - hides dip_recovery failures; risks CI's time
     - One deck a hold (edges alone, 100 us, 1 ms, 10 ms) finds by bisection,
       to 10 mV, the deepest dip that does not trip the monitor, runs full
       recoveries there and 10 and 20 mV deeper and on a grid of 0.2 V from
       0 to 1.3 V, starts and returns at {vdd} and prints vg's sag. The
       figures come from the waveforms in ``swaref.dip``, which fails when a
       run is missing. ``make dips`` runs the 0.1 V grid.
     - dip_recovery rows; tests of ``swaref.dip``; ``make dips`` in the
       design notes (@MAKEDIPS@).
