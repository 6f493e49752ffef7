# swaref

swaref is an always-on, all-MOS, nanopower voltage reference for the standby
domain of a SKY130 power-management chip. It sets the threshold of the
brown-out comparator and the reference of the always-on LDO, and drives 5 pF
from a follower buffer. Its curvature is cancelled by body bias: the output of
an n-type two-transistor (2T) reference drives the n-well of the load of a
p-type 2T reference, so the concave curve of one cancels the convex curve of
the other (Azimi, Habibi and Crovetto, "A Two-Stage Sub-Threshold Voltage
Reference Generator Using Body Bias Curvature Compensation", Sections 3 and 5).
A 3-bit trim, decoded into seven equal load units as a thermometer code, sets
each part's TC. Only nfet_01v8, nfet_01v8_lvt and pfet_01v8 are used. With
the buffer's schematic, VREF stays within 1% through 10 us supply steps at the
sign-off code (0.92% at fs_cold, 0 C). The drawn IP moves by up to 2.03% at
fs_cold and 0 C and misses that 1% (pending). After a dip below the range, a
monitor of the pre-regulator's cascode headroom lifts its gate back, and a dip
deep enough to clear the start-up latch fires the kick again.

```
 vdd ──┬────────────────────┬─────────────────────────┬─────────────┐
       │ swaref_prereg      │ swaref_startup          │             │
       │ cascode on vg      │ kick latch, monitor of  │             │
       │ M1 lvt VGS=0       │ x - vreg; lifts vg,     │             │
       │ M2 diode stack     │ vreg, vb, vcore ─ kick ─┼──► tail start
       └──── vreg ──────────┼─────────────┬───────────┤             │
                            │ swaref_ntype│ swaref_ptype          swaref_buffer
                            │ M7 lvt VGS=0│ M9 lvt VGS=0          5T OTA follower
                            │ M6 diodes   │ M8 pfet load          │
                            │    vb ──────┼─► n-well of M8        │
                            │             │ and trim units        │
                            │             │ vcore ────────────────┼──► vin  vout ──► vref (5 pF)
  trim0..2 ─────────────────┼─────────────┼─► unit gates          │
 vss ───────────────────────┴─────────────┴───────────────────────┴─────────────┘
```

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | supply | ground |
| vref | output | buffered reference, about 205 mV at tt, into 5 pF |
| trim0, trim1, trim2 | input | TC trim code, CMOS levels at vdd from the fuse register; code c selects c of seven equal load units |

## Results

Figures from the sign-off run of CI at b2d0a7b (`signoff run
signoff/swaref.toml`). In that run the core is the extraction of its layout
(Magic, capacitance) and the buffer is its schematic, which sign-off's table
words as "met on the schematic". The drawn buffer is signed off alone by
`signoff run signoff/swaref_buffer.toml` and the drawn whole IP by
`signoff run signoff/swaref_ip.toml`. Rows marked schematic read the
hand-written netlists alone, and the model rows read the Verilog-A model.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| VREF (vref) | 100 to 400 mV at tt, 80 to 450 mV at every corner | 204.3 mV | 112.8 mV at fs_cold |
| Buffer error (vref) | at most 5 mV | 0.93 mV | 1.37 mV at fs_cold |
| Buffer error, 50 mismatch samples, 27 C (vref) | at most 5 mV in every sample | 5.61 mV in sample 27, not met | |
| TC after trim, box method (trim_tc) | at most 60 ppm/C at tt, 120 ppm/C at every corner | 36.3 ppm/C | 66.9 ppm/C at fs_cold |
| TC after each sample's own trim, 20 samples at every corner (trim_mismatch) | at most 120 ppm/C | 56.5 ppm/C | 90.1 ppm/C at fs_cold |
| Code steps that turn VREF or its slope back, 20 samples at every corner (trim_mismatch) | none | 1 in 1 of 20 samples | 1 in 6 of 100 samples, not met |
| Load forward bias (trim_tc) | at most 150 mV | 19.4 mV | 108.3 mV at sf_hot |
| Line sensitivity, 27 and 70 C (line) | at most 1000 ppm/V | 135 ppm/V at 70 C | 452 ppm/V at fs_cold, 70 C |
| VREF sigma/mean, 50 samples, 27 C (vref) | at most 0.03 | 0.0200 | |
| Phase margin into 5 pF (loop) | at least 55 degrees | 88.1 degrees | 85.5 degrees at sf_hot |
| Start-up to 1%, 0 and 70 C, ramp to 1.4 V (startup) | at most 25 ms | 6.2 ms at 0 C | 19.7 ms at fs_cold, 0 C |
| Start-up to 1%, ramp to 1.95 V (startup_top) | at most 25 ms | 6.0 ms at 0 C | 19.7 ms at fs_cold, 0 C |
| Whole-IP power, 1.8 V, 27 C (power) | at most 80 nW | 12.9 nW | |
| Whole-IP power, 1.8 V, 70 C (power, stretch) | at most 80 nW | 73.1 nW | |
| VREF excursion, 10 us supply drop, rise and dip of 0.55 V (supply_step, supply_rise, supply_dip) | at most 1% | 0.47% at 0 C | 0.92% at fs_cold, 0 C |
| VREF back within 1% after a dip below the range, 0, 27 and 70 C, four holds (dip_edges, dip_100us, dip_1ms, dip_10ms) | at most 25 ms | 6.6 ms at 0 C | 22.4 ms at fs_cold, 0 C |
| Monitor current, 27 C (monitor) | at most 0.5 nA | 0.246 nA | |
| Monitor's DC load on vg, 0 and 70 C (monitor, core schematic) | at most 14 fA | 75.5 fA at 70 C | 144 fA at fs_cold, 70 C, not met |
| PSRR at 100 Hz into 5 pF (psrr, stretch) | at least 40 dB | 75.2 dB | 54.8 dB at ss_cold |
| Stage current at ss, 0 C (stage_currents, core schematic) | at least 4 pA | | p-type 3.88 pA, not met |
| Stage over junction current, 0 and 70 C (stage_currents, core schematic) | at least 10 | | n-type 6.1 at fs_cold, 70 C, not met |
| Model agreement, model against extracted core (model) | at most 1.5 mV | 0.076 mV | |
| Trim unit loads against one M8 unit, and each code's load (trim_weights) | at most 10% | 0.08% | 0.73% at sf_hot |
| TC after each sample's own trim, 200 samples (trim_population, model, stretch) | at most 100 ppm/C | 67.4 ppm/C (seed 3) | |

The drawn core (`signoff run signoff/swaref_core.toml`) has zero DRC errors
in KLayout and Magic, matches its schematic in LVS, covers 24637 um2 and gives
VCORE of 217, 225 and 212 mV at tt, ss_cold and ff_hot on its own, loaded by
the buffer's input. The whole IP is drawn as one cell, swaref, of 151.02 x
168.46 um (25441 um2) with VDD and VSS as rails along the top and bottom
edges; `signoff run signoff/swaref_ip.toml` passes DRC and LVS and gives VREF
of 217, 226 and 213 mV at tt, ss_cold and ff_hot on its extraction.

![Layout of swaref](doc/layout.png)

The datasheet, `doc/datasheet.md`, is written by `make datasheet` from the
same sign-off values and its own runs on the extracted core: VREF against
temperature from the model and the transistors, the body-bias prediction
check, the load's forward bias, line, start-up, supply steps, PSRR, the
buffer's loop gain, current, the trim population, output noise, the pins
and every row with its margin.

Everything that is not met or not built stands in `signoff/pending`, which CI
prints. The design and its failures are explained in `doc/design_notes.rst`,
and the review of the plan in `doc/design_review.rst`.

## Integrating swaref

swaref is a hard macro of 151.02 x 168.46 um (25441 um2), drawn in metal up
to met3, with VDD along the top edge and VSS along the bottom edge as met1
rails. It has no clock and no logic.

| Pin | Direction | Function |
|---|---|---|
| vdd | inout, power | supply, 1.4 to 1.95 V, 0 to 70 C |
| vss | inout, ground | ground |
| vref | output | buffered reference into 5 pF; its DC load must stay at picoamps (10.8 pA moves it by 1 mV at ss, 1.4 V, 0 C, datasheet) |
| trim0, trim1, trim2 | input | TC trim code, CMOS levels at VDD from the fuse register; code 3 is the typical part's |

`make views` writes what an integrating team takes into build/views:
swaref.gds, swaref.lef (an abstract written by Magic, each pin on its own
metal, obstructions over the rest), swaref.v (a Verilog blackbox with every
pin and its direction) and swaref.spice (the LVS netlist, the hand-written
blocks joined). `signoff/swaref_ip.toml` signs off the drawn macro with that
LEF.

Route nothing over the macro, on any metal. The core runs on picoamps, and a
wire that swings over VCORE, VB or VREG couples straight onto the reference:
at fs and 0 C about 0.6 fF from VDD onto VCORE adds to a step excursion that
already misses 1% on the drawn IP. The trim pins are signed off as static
levels, so set the code before VREF is used and keep it there.

## Getting started

The machine needs ngspice, Magic, netgen and KLayout, the SKY130 kit under
`PDK_ROOT`, Python 3.11 with numpy, gdstk and matplotlib (installed by
`make deps`), OpenVAF for the model (`make model`), and the `signoff`
command, which is a required tool of this project. On a fresh machine these
two commands draw the core, build the model, run the main bench at the typical
corner on its extraction, and pass the tests:

```
make sim
make test
```

`make sim BENCH=startup CORNER=ss TEMP=0` runs another bench at one corner
(corners tt, ss_cold, ff_hot, sf_hot, fs_cold, or the process name alone).
`make signoff` runs the whole sign-off of every configuration. Its last line
is the verdict, and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Target | What it does |
|---|---|
| `make layout` | draws swaref_core, swaref_buffer and the whole IP, swaref, into build/gds |
| `make tables` | device tables from ngspice at five processes and 0, 27 and 70 C, in build/tables |
| `make size` | every device size of the netlists and the gates that the tables give at those sizes |
| `make trim-table` | the code the trim search picks at each corner |
| `make crossings` | the short benches at the range crossings beyond the five corners |
| `make views` | the GDS, LEF, Verilog blackbox and LVS netlist of swaref, into build/views |
| `make datasheet` | doc/datasheet.md and its plots, from sign-off's values and its own runs on the extracted core; runs sign-off first where its values are missing (`JOBS=4` ngspice runs at once) |
| `make model` | build/model/swaref.osdi from model/swaref.va with OpenVAF |
| `make dips` | the four dip decks on a 0.1 V grid at every corner at 0, 27 and 70 C, on the extracted core, in build/signoff/dips |
| `make mc-trim` | the trim population: 200 mismatch samples at tt, each trimmed by its own code on the model, with its samples' table in build/signoff/mc-trim |

swaref has no clocked logic: the trim bits are pins driven from the chip's
fuse register and decoded by static gates in the p-type stage, so there is no
logic bench, OpenROAD flow or logic fault.

## Layout of the project

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, written by hand |
| bench/ | ngspice testbenches, one for each row |
| layout/ | the gdstk scripts that draw the core, the buffer and the whole IP, the views, the script that writes doc/layout.png, and the coupling check of the extraction |
| swaref/ | Python package: tables, sizing and its size table, trim search, stage currents, measurements |
| signoff/ | the sign-off configurations (swaref, kind models; swaref_core, swaref_buffer and swaref_ip, kind analog), the locked limits and the pending list |
| doc/ | design notes, design review and the layout view |
| tests/ | pytest, with inputs in tests/cases/ and planted faults in tests/faults/ |
