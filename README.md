# swaref

swaref is an always-on, all-MOS, nanopower voltage reference for the standby
domain of a SKY130 power-management chip. It sets the threshold of the
brown-out comparator and the reference of the always-on LDO, and drives 5 pF
from a follower buffer. Its curvature is cancelled by body bias: the output of
an n-type two-transistor (2T) reference drives the n-well of the load of a
p-type 2T reference, so the concave curve of one cancels the convex curve of
the other (Azimi, Habibi and Crovetto, "A Two-Stage Sub-Threshold Voltage
Reference Generator Using Body Bias Curvature Compensation", Sections 3 and 5).
A 3-bit trim of parallel load devices sets each part's TC. Only nfet_01v8,
nfet_01v8_lvt and pfet_01v8 are used.

```
 vdd ──┬───────────────┬──────────────────────────────┬─────────────┐
       │ swaref_prereg │ swaref_startup               │             │
       │ M1 lvt VGS=0  │ kick on the supply ramp      │             │
       │ M2 diode      │ lifts vreg, vb, vcore        │             │
       │               │                              │             │
       └──── vreg ─────┼─────────────┬────────────────┤             │
                       │ swaref_ntype│ swaref_ptype   │ swaref_buffer
                       │ M7 lvt VGS=0│ M9 lvt VGS=0   │ 5T OTA follower
                       │ M6 diode    │ M8 pfet load   │             │
                       │    vb ──────┼─► n-well of M8 │             │
                       │             │ and trim units │             │
                       │             │ vcore ─────────┼──► vin  vout ──► vref (5 pF)
  trim0..2 ────────────┼─────────────┼─► unit gates   │             │
 vss ──────────────────┴─────────────┴────────────────┴─────────────┘
```

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | supply | ground |
| vref | output | buffered reference, about 205 mV at tt, into 5 pF |
| trim0, trim1, trim2 | input | TC trim code, CMOS levels at vdd from the fuse register; a 1 adds 1, 2 or 4 load units |

## Results

Figures from the sign-off run of CI (`signoff run signoff/swaref.toml`), all
on the schematic: the core is not drawn yet, so the rows that the
specification holds on the extracted core are shown here on the schematic.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| VREF (vref) | 100 to 400 mV at tt, 80 to 450 mV at every corner | 204.5 mV | 113.3 mV at fs_cold |
| Buffer error (vref) | at most 5 mV | 0.98 mV | 1.23 mV at fs_cold |
| TC after trim, box method (trim_tc) | at most 60 ppm/C at tt, 120 ppm/C at every corner | 34.0 ppm/C, code 3 | 75.7 ppm/C at ss_cold, code 0 |
| Load forward bias (trim_tc) | at most 150 mV | 19.4 mV | 108.2 mV at sf_hot |
| Line sensitivity, 27 and 70 C (line) | at most 1000 ppm/V | 187 and 266 ppm/V | 471 ppm/V at fs_cold, 70 C |
| VREF sigma/mean, 50 samples, 27 C (vref) | at most 0.03 | 0.0224 | |
| Phase margin into 5 pF (loop) | at least 55 degrees | 87.4 degrees | 86.9 degrees at ss_cold |
| Start-up to 1%, 0 and 70 C, 1.4 V (startup) | at most 25 ms | 7.4 ms at 0 C | 21.3 ms at fs_cold, 0 C |
| Whole-IP power, 1.8 V, 27 C (power) | at most 80 nW | 19.1 nW | |
| VREF excursion after a 1.95 to 1.4 V supply drop in 10 us (supply_step) | at most 1% | | 18.1% at ss_cold, 0 C, not met |
| PSRR at 100 Hz into 5 pF (psrr, stretch) | at least 40 dB | 48.1 dB | 20.1 dB at ss_cold, not met |
| Model agreement, trimmed population (model, trim_population) | at most 1.5 mV, 100 ppm/C | | not built |

Everything that is not met or not built stands in `signoff/pending`, which CI
prints. The design and its failures are explained in `doc/design_notes.rst`,
and the review of the plan in `doc/design_review.rst`.

## Getting started

The machine needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3.11 with
numpy, and the `signoff` command, which is a required tool of this project.
On a fresh machine these two commands run the main bench at the typical corner
and pass the tests:

```
make sim
make test
```

`make sim BENCH=startup CORNER=ss TEMP=0` runs another bench at one corner
(corners tt, ss_cold, ff_hot, sf_hot, fs_cold, or the process name alone).
`make signoff` runs the whole sign-off. Its last line is the verdict, and only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

| Target | What it does |
|---|---|
| `make tables` | device tables from ngspice at five processes and 0, 27 and 70 C, in build/tables |
| `make size` | the sizing gates worked out from the tables |
| `make trim-table` | the code the trim search picks at each corner |
| `make checks` | the design-review runs that have no sign-off row |
| `make layout`, `make mc-trim`, `make datasheet` | not built yet, and fail |

## Layout of the project

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, written by hand (the buffer's thirty identical tail lines were typed out by a one-off command) |
| bench/ | ngspice testbenches, one for each row, and bench/checks/ |
| swaref/ | Python package: tables, sizing, trim search, measurements, checks |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and design review |
| tests/ | pytest, with inputs in tests/cases/ |
