Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan at the worst corner and reported
only faults they could show. A second reading of the plan added the cases at
the end of the table. The plan was fixed for each fault and no limit was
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
     - Tables and ``swaref.size``; startup row; ``make checks``, stage_currents:
       at ss, 0 C the p-type stage carries 3.9 pA (339 times its junction
       current) and the n-type stage 2.2 pA (402 times). At ss, 70 C the
       n-type stage is only 7.9 times its junction current, and both stages
       at ss, 0 C are under the 4 pA floor, which stands in signoff/pending.
   * - 2
     - With both 2T devices pfet_01v8 the threshold terms cancel, the stage is
       pure PTAT (about 3200 ppm/C at 200 mV) and the trim cannot reach zero.
     - blocks both TC rows
     - The first-order balance comes from the load's threshold against M9's,
       with M8 L = 0.25 um and the M9 width landing the zero-TC point near the
       middle code at tt.
     - ``swaref.size`` output in the design notes; tc_typical (34.0 ppm/C at
       tt, code 3) and tc_corners (at most 75.7 ppm/C) rows.
   * - 3
     - An inverter on VREG cannot hold an unselected trim gate at VREG, so
       every unit is on at every code.
     - blocks both TC rows
     - Each unit gate goes to VSS or VREG through nfet_01v8 switches driven
       from VDD-level bits and an inverter on VDD.
     - ``make checks``, trim_gates, codes 0 to 7 to 0: worst unselected gate
       0.11 uV from VREG at sf_hot and 0.4 nV at ss_cold; the vref bench
       prints off_gate_mv.
   * - 4
     - With 100 mV across M7 and M9 the rejection from VREG is only about 25
       at 70 C, so the planned 5 mV of VREG movement costs 2300 ppm/V.
     - blocks line_sensitivity
     - VREG sits 300 mV or more above VCORE and VB, M1 is a self-cascode, and
       M7 and M9 use L = 0.5 um against DIBL.
     - line row, which prints vreg_move_mv (at most 471 ppm/V, at fs_cold and
       70 C).
   * - 5
     - A VGS = 0 source is mostly its own capacitance, so at ss, 0 C every
       node takes tens to hundreds of milliseconds to come up.
     - blocks start-up at 0 C
     - A start-up kick couples the supply ramp onto three nMOS devices that
       lift VREG, VB and VCORE, and turns itself off once VB is up.
     - startup row, which prints each node's settling time (worst 21.3 ms at
       fs_cold, 0 C).
   * - 6
     - ngspice's default gmin and abstol hide femtoamp junction currents and
       put about 18 ppm/C into the TC.
     - blocks the truth of the TC rows
     - gmin = abstol = 1e-17 in the configuration, 1000 times below the
       smallest branch current.
     - ``make checks``, gmin: the operating point repeated with both at 1e-20
       moves no node by more than 7.0 uV at ss_cold (0.6 uV at tt).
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
     - vref_spread (0.0224) and vref_corners rows.
   * - 10
     - A capacitive start-up aid on VREG collapses VREG when the supply drops
       quickly within its range.
     - blocks the brown-out use
     - The kick device is off after start-up, with its gate held at VSS. The
       case still fails for another reason: M1's own gate-drain capacitance
       couples the drop onto VREG.
     - supply_step row of the configuration, ss_cold at 0 C, 1.95 V to 1.4 V
       in 10 us: VREF moves by 18.1% (limit 1%) and VREG drops by 440 mV.
       Open, in signoff/pending.
