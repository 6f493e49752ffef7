*Written by `make datasheet` from the sign-off values of `signoff run signoff/swaref.toml` and `signoff run signoff/swaref_core.toml` and from its own ngspice runs under build/datasheet, each named in its caption.*

# swaref datasheet

swaref is an always-on, all-MOS nanopower voltage reference for the standby domain of a SKY130 power-management chip. It sets the threshold of the brown-out comparator and the reference of the always-on LDO, and drives 5 pF from a follower buffer. An n-type two-transistor (2T) stage makes VB, which drives the n-well of the load of a p-type 2T stage, so the concave curve of one cancels the convex curve of the other through the load's body effect (Azimi, Habibi and Crovetto, "A Two-Stage Sub-Threshold Voltage Reference Generator Using Body Bias Curvature Compensation", Sections 3 and 5). A 2T nMOS pre-regulator makes VREG for both stages, a 3-bit trim of seven equal load units, selected as a thermometer code, sets the TC, a kick starts the core at power-up, and a monitor restores the pre-regulator's cascode gate after a supply dip. Only nfet_01v8, nfet_01v8_lvt and pfet_01v8 are used.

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

The key figures below are sign-off's, over its five corners (tt at 1.8 V and 27 C, ss_cold at 1.4 V and 0 C, ff_hot at 1.95 V and 70 C, sf_hot at 1.4 V and 70 C, fs_cold at 1.95 V and 0 C). The core is simulated from the extraction of its layout and the buffer from its schematic. The range gives the least and greatest figure, and the corner is that of the figure nearest its limit.

| Figure | Sign-off | Unit | Nearest its limit at | Limit |
|---|---|---|---|---|
| VREF, typical | 204.3 | mV | tt | 100 to 400 |
| VREF, every corner | 112.8 to 298.1 | mV | fs_cold | 80 to 450 |
| TC after trim, typical | 36.27 | ppm/C | tt vdd=1.8 | at most 60 |
| TC after trim, every corner | 33.3 to 66.91 | ppm/C | fs_cold vdd=1.8 | at most 120 |
| Line sensitivity | 93.33 to 452.2 | ppm/V | fs_cold temp=70 | at most 1000 |
| Whole-IP power, 1.8 V, 27 C | 12.86 | nW | tt temp=27 vdd=1.8 | at most 80 |
| Buffer phase margin into 5 pF | 85.48 to 90.04 | deg | sf_hot | at least 55 |
| Start-up to 1% | 0.0516 to 19.65 | ms | fs_cold temp=0 vdd=1.4 | at most 25 |
| VREF excursion, 10 us supply drop | 0.1979 to 0.8835 | % | fs_cold temp=0 vdd=1.4 | at most 1 |
| VREF excursion, 10 us supply rise | 0.1978 to 0.9166 | % | fs_cold temp=0 vdd=1.95 | at most 1 |
| PSRR at 100 Hz | 54.81 to 93.89 | dB | ss_cold | at least 40 |

## Pins

| Pin | Direction | Function | Voltage range |
|---|---|---|---|
| vdd | supply | supply of every block | 1.4 to 1.95 V |
| vss | supply | ground | 0 V |
| vref | output | buffered reference into 5 pF, 204 mV at tt; DC load up to 10.9 pA drawn or 10.8 pA pushed in, for 1 mV | 113 to 298 mV over the corners |
| trim0 | input | TC trim code, bit 0; code c selects c of seven equal load units | 0 or VDD |
| trim1 | input | TC trim code, bit 1; code c selects c of seven equal load units | 0 or VDD |
| trim2 | input | TC trim code, bit 2; code c selects c of seven equal load units | 0 or VDD |

The trim bits are pins driven from the chip's fuse register at VDD levels. Their only logic is the static decoder of the trim code, a few NAND gates inside the p-type stage that the trim rows exercise at every code, so there is no logic bench, OpenROAD flow or logic fault.

VREF is specified into 5 pF with no DC load. The follower's output resistance is about 1/gm of its input pair, which runs on a share of a tail of a few nanoamps, so VREF takes a DC load of picoamps only. The table gives the current, drawn from VREF or pushed into it, that moves VREF by 1 mV from its unloaded value, found with a current source on the output stepped ten to a decade from 1 fA (datasheet run load, extracted core, schematic buffer). The slow corner when cold sets the limit.

| Corner | Code | Conditions | Unloaded VREF (mV) | Drawn from VREF | Pushed into VREF | 1 mV over the drawn current |
|---|---|---|---|---|---|---|
| tt | 3 | 1.8 V, 27 C | 207.75 | 80.9 pA | 80.9 pA | 12 Mohm |
| ss_cold | 0 | 1.4 V, 0 C | 228.32 | 10.9 pA | 10.8 pA | 92 Mohm |

## VREF against temperature and the model

The Verilog-A model (model/swaref.va, compiled with OpenVAF) gives VREF from the pre-regulator's VREG(T, VDD), the n-type stage's VREF,2TN(T, VREG), the p-type stage's VREF,2TP(T, VREG, code) with the load's body coupling C3, and the buffer's error. Its parameters are fitted at each corner to block runs of that corner on the extracted core, each block alone with its input forced and loaded by its next stage, never to VREF itself. The model is then compared with the whole IP on transistors over 0 to 70 C at 1.8 V at every code, and at 1.4 and 1.95 V at code 3.

| Corner | Code | Model error, 8 codes (mV) | Model error, 1.4 and 1.95 V (mV) | TC after trim, model (ppm/C) | TC after trim, extracted (ppm/C) | C3 at 35 C | Unit weights, 1 to 7 (units) |
|---|---|---|---|---|---|---|---|
| tt | 3 | 0.076 | 0.074 | 35.7 | 36.3 | 0.242 | 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 1.00 |
| ss_cold | 0 | 0.082 | 0.077 | 66.5 | 63.8 | 0.232 | 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 1.00 |
| ff_hot | 6 | 0.076 | 0.078 | 60.8 | 61.2 | 0.251 | 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 1.00 |
| sf_hot | 5 | 0.105 | 0.103 | 35.0 | 33.3 | 0.242 | 0.99 / 0.99 / 0.99 / 0.99 / 0.99 / 0.99 / 0.99 |
| fs_cold | 2 | 0.190 | 0.188 | 48.5 | 66.9 | 0.231 | 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 1.00 |

Model errors are the largest |model - transistors| over 0 to 70 C in 5 C steps. The model's TC is taken on its 1 C grid and the extracted TC on the 5 C points (datasheet run model, extracted core, schematic buffer). The sign-off row model_agreement holds the tt figure to 1.5 mV.

![VREF at every code at tt, 1.8 V: lines from the model on a 1 C grid, points from the extracted core, schematic buffer (datasheet run model)](model_codes.png)

![VREF after trim at each corner at its own code, 1.8 V, less the model's mean: lines from the model, points from the extracted core, schematic buffer (datasheet run model)](model_trimmed.png)

## Body-bias prediction

The n-type stage's output VB drives the well of the p-type stage's load, so VCORE should follow (VREF,2TP + C3 VREF,2TN)/(1 + C3). VREF,2TN is VB, and VREF,2TP is the output of a replica p-type stage whose well is tied to its own source. The replica is the schematic of swaref_ptype, fed from the IP's own VREG at the IP's trim code. It sits beside the whole IP with its extracted core, which is fed through 10 ohm, with the trim pins through 1 kohm and 5 pF on vref. Temperature is swept from 0 to 70 C in 5 C steps at 1.8 V. C3 comes from the body-factor tables of `make tables` at the corner's process and the load's length. It is interpolated in temperature over 0, 27 and 70 C and in the load's VSG (VCORE), and taken as the secant from the well at the source to the load's own forward bias (VCORE - VB).

Each corner runs at its own code from the trim search on the extracted core at 1.8 V, and tt also runs at code 3. The table gives the largest difference over temperature (the value of largest magnitude, with its sign) and the temperature where it falls.

| Corner | Code | Predicted - VCORE | Predicted - VREF | C3 from the tables | VCORE - VB |
|---|---|---|---|---|---|
| tt | 3 | +1.12 mV at 70 C | -1.05 mV at 0 C | 0.260 to 0.275 | -38 to 19 mV |
| ss_cold | 0 | -1.12 mV at 0 C | -1.79 mV at 0 C | 0.265 to 0.279 | -7 to 50 mV |
| ff_hot | 6 | +0.48 mV at 70 C | -1.07 mV at 0 C | 0.252 to 0.267 | -62 to -5 mV |
| sf_hot | 5 | -1.93 mV at 0 C | -2.14 mV at 0 C | 0.261 to 0.283 | 47 to 108 mV |
| fs_cold | 2 | +4.21 mV at 70 C | +2.87 mV at 70 C | 0.250 to 0.263 | -125 to -72 mV |

![VREF, VCORE, VB, the replica and the prediction at tt, code 3, 1.8 V, 0 to 70 C (prediction sweep, extracted core, schematic replica)](prediction_tt.png)

The tables cover forward bias from 0 to 0.2 V and reference VSG from 0.2 to 0.3 V. Where the well sits above the source (VCORE - VB below zero) C3 takes the value of the first 50 mV step, and a VCORE outside 0.2 to 0.3 V takes the nearest reference VSG.

The tables give the load's C3 at a fixed current. In the stage, VCORE is also M9's source, and M9's own body effect and DIBL lower its current as VCORE rises, so VCORE follows the well less than the tables say. A second sweep measures the coupling in place. Two more replicas have their wells on VB and on VB + 10 mV, and C3 follows from the slope s of their outputs as s/(1 - s). At fs_cold, where the difference is largest, the measured C3 is 0.83 times the tables' on average. With the measured C3 in the formula, the difference is at most 1.42 mV at every corner. The replica on VB checks the schematic replica against the extracted stage at the same VB and VREG, and the two wells load VB by the shift given (both against the prediction sweep). The replica with its well at its source draws current from VREG, which moves VREG and VCORE by the last two columns (against a sweep without any replica).

| Corner | C3 measured | Predicted - VCORE, measured C3 | Replica on VB - VCORE | VB shift | VREG shift | VCORE shift |
|---|---|---|---|---|---|---|
| tt | 0.230 to 0.247 | +0.31 mV at 25 C | +0.41 mV at 70 C | -0.46 mV at 70 C | -7.45 mV at 70 C | -0.13 mV at 70 C |
| ss_cold | 0.225 to 0.241 | +0.80 mV at 70 C | +0.86 mV at 70 C | -0.47 mV at 70 C | -6.22 mV at 70 C | -0.11 mV at 70 C |
| ff_hot | 0.234 to 0.252 | -0.41 mV at 70 C | -0.02 mV at 15 C | -0.47 mV at 70 C | -8.96 mV at 70 C | -0.17 mV at 70 C |
| sf_hot | 0.257 to 0.277 | -1.42 mV at 0 C | -0.07 mV at 0 C | -0.14 mV at 70 C | -4.01 mV at 70 C | -0.08 mV at 70 C |
| fs_cold | 0.205 to 0.220 | -0.24 mV at 65 C | +0.85 mV at 70 C | -1.87 mV at 70 C | -17.87 mV at 70 C | -0.28 mV at 70 C |

## Load forward bias

The load's n-well sits at VB and its source at VCORE, so VCORE - VB is the forward bias of the load's source-to-well junction. The specification allows at most 150 mV up to 70 C. Each corner runs at 1.8 V at the code that the project's trim search picks on the extracted core, and that code is used at that corner in every later run of this datasheet.

| Corner | Code | TC after trim (ppm/C) | Largest VCORE - VB (mV) | at (C) | Margin (mV) |
|---|---|---|---|---|---|
| tt | 3 | 36.3 | 19.4 | 0 | 130.6 |
| ss_cold | 0 | 64.8 | 50.1 | 0 | 99.9 |
| ff_hot | 6 | 61.2 | -5.1 | 0 | 155.1 |
| sf_hot | 5 | 33.3 | 108.3 | 0 | 41.7 |
| fs_cold | 2 | 66.9 | -72.1 | 0 | 222.1 |

The TC is the search's box TC over 0 to 70 C in 5 C steps. The forward bias comes from a sweep in 1 C steps at the same code (datasheet runs codes and well_forward, extracted core). A negative value is a reverse bias.

![VCORE - VB against temperature at 1.8 V, each corner at its own code (datasheet run well_forward, extracted core, schematic buffer)](well_forward.png)

## Line sensitivity

VREF is swept against the supply from 1.4 to 1.95 V in 25 mV steps at 27 and 70 C, each corner at its own code. Line sensitivity is (max - min) / (mean x 0.55 V), and the specification allows at most 1000 ppm/V. Steps of a few microvolts in the curves are the simulator's tolerance (reltol of 1e-5).

| Corner | Code | Temperature (C) | VREF at 1.8 V (mV) | Line sensitivity (ppm/V) | VREG movement (mV) |
|---|---|---|---|---|---|
| tt | 3 | 27 | 207.75 | 120 | 0.28 |
| tt | 3 | 70 | 207.98 | 133 | 0.51 |
| ss_cold | 0 | 27 | 228.79 | 118 | 0.25 |
| ss_cold | 0 | 70 | 228.78 | 129 | 0.54 |
| ff_hot | 6 | 27 | 191.23 | 137 | 0.32 |
| ff_hot | 6 | 70 | 192.04 | 165 | 0.54 |
| sf_hot | 5 | 27 | 293.85 | 131 | 0.28 |
| sf_hot | 5 | 70 | 294.37 | 171 | 0.47 |
| fs_cold | 2 | 27 | 118.76 | 162 | 0.34 |
| fs_cold | 2 | 70 | 118.55 | 407 | 1.11 |

![VREF against VDD at 27 C (solid) and 70 C (dashed), moved to its value at 1.8 V (datasheet run line, extracted core, schematic buffer)](line.png)

## Start-up

Start-up is slowest at fs_cold and 0 C, where sign-off's startup row reads 19.6 ms after a 10 us ramp to 1.4 V. The datasheet repeats that ramp with the trim pins rising with the supply at the corner's own code 2. VREF settles to 119.1 mV and stays within 1% of it from 19.4 ms on, against the specification's 25 ms. The final values come from an operating point at the same conditions.

![Start-up at fs_cold, 0 C, 1.4 V, code 2, with the 1% band around VREF's final value (datasheet run startup, extracted core, schematic buffer)](startup.png)

## Supply steps

The supply falls from 1.95 to 1.4 V, or rises from 1.4 to 1.95 V, in 10 us, with the trim pins following it. Each step is run at the corner and temperature where its sign-off row is worst, at that corner's own code. The excursion is the largest distance of VREF from its value before the step, within 30 ms of the edge, and the project holds it to 1%. The plot gives VREF in percent of its final value.

| Step | Corner | Temperature | Code | Excursion (%) | Sign-off row (%) | VREG movement (mV) | Kick node peak (mV) |
|---|---|---|---|---|---|---|---|
| drop | fs_cold | 0 C | 2 | 0.975 | 0.883 | 7.6 | 0.00 |
| rise | fs_cold | 0 C | 2 | 1.004 | 0.917 | 8.2 | 2.46 |

The rise at code 2 misses the 1%. These runs use the buffer's schematic, and on the drawn IP the drop reads 2.03% at fs_cold and 0 C (pending).

The sign-off rows run at code 4, with only trim bit 2 following the supply.

![VREF through a 10 us supply drop (top) and rise (bottom), in percent of its final value (datasheet run steps, extracted core, schematic buffer)](steps.png)

## Supply rejection

PSRR is the ratio of a small supply signal at the source (before the 10 ohm feed) to the signal at VREF into 5 pF. Each corner runs at its own supply, temperature and code. The specification's stretch row asks for 40 dB at 100 Hz.

These figures use the buffer's schematic. The drawn buffer gives a lower PSRR, which has not been run on the whole IP's extraction.

| Corner | Code | Conditions | PSRR at 100 Hz (dB) | at 1 Hz (dB) | at 10 kHz (dB) |
|---|---|---|---|---|---|
| tt | 3 | 1.8 V, 27 C | 74.8 | 93.5 | 61.6 |
| ss_cold | 0 | 1.4 V, 0 C | 53.1 | 87.8 | 76.0 |
| ff_hot | 6 | 1.95 V, 70 C | 94.0 | 92.3 | 59.6 |
| sf_hot | 5 | 1.4 V, 70 C | 84.2 | 83.6 | 55.3 |
| fs_cold | 2 | 1.95 V, 0 C | 54.9 | 95.6 | 70.5 |

![PSRR against frequency, 100 Hz marked (datasheet run psrr, extracted core, schematic buffer)](psrr.png)

## Buffer loop gain

The buffer's loop is broken at its inverting input with a series voltage and a shunt current injected at the same cut, which leaves the DC point alone and takes the gate load on VREF into account. The whole IP level is kept, with the deep n-well diodes beside it, and VREF into 5 pF. Each corner runs at its own supply, temperature and code. The specification asks for at least 55 degrees of phase margin.

| Corner | Code | Conditions | Gain at 0.1 Hz (dB) | Unity-gain frequency | Phase margin (degrees) |
|---|---|---|---|---|---|
| tt | 3 | 1.8 V, 27 C | 43.7 | 2.33 kHz | 88.2 |
| ss_cold | 0 | 1.4 V, 0 C | 44.9 | 316 Hz | 88.5 |
| ff_hot | 6 | 1.95 V, 70 C | 41.9 | 20.6 kHz | 87.3 |
| sf_hot | 5 | 1.4 V, 70 C | 44.7 | 8.03 kHz | 85.5 |
| fs_cold | 2 | 1.95 V, 0 C | 38.1 | 1.08 kHz | 90.1 |

![Loop gain and phase of the buffer into 5 pF, unity gain marked (datasheet run loop, extracted core, schematic buffer)](loop.png)

## Supply current

The whole IP's supply current at 1.8 V, each corner at its own code. It is the mean current of a transient from 5 to 10 ms, because an operating point that fails quietly becomes a transient one and can report any current, and both halves of that window must agree within 2%. Every current in swaref is a VGS = 0 leakage, so it grows steeply with temperature, mostly in the buffer's tail.

| Corner | Code | 0 C (nA) | 27 C (nA) | 70 C (nA) | Power at 27 C (nW) | Power at 70 C (nW) |
|---|---|---|---|---|---|---|
| tt | 3 | 2.02 | 7.15 | 40.63 | 12.9 | 73 |
| ss_cold | 0 | 0.81 | 3.03 | 18.92 | 5.4 | 34 |
| ff_hot | 6 | 5.11 | 17.11 | 88.58 | 30.8 | 159 |
| sf_hot | 5 | 1.86 | 7.70 | 52.93 | 13.9 | 95 |
| fs_cold | 2 | 2.57 | 8.20 | 39.50 | 14.8 | 71 |

![Supply current against temperature at 1.8 V (datasheet run current, extracted core, schematic buffer)](current.png)

## Trim population

200 mismatch samples at tt, each trimmed with its own code by the same search as the transistor trim (the flattest code between 0 and 70 C), then its box TC over 0 to 70 C at 1.8 V. Each sample's mismatch terms come from short block runs of that sample at 0, 35 and 70 C on the extracted core with the kit's mismatch models and a fixed seed, and move the parameters of the tt model, which then gives the sample's curve at every code. The table is that of the sign-off run (build/signoff/swaref/spec/trim_population/tt/population.csv), so these figures are from the model.

| Worst (ppm/C) | Mean | Sigma | Median | 95th percentile | Over 100 ppm/C |
|---|---|---|---|---|---|
| 67.4 (seed 3) | 40.3 | 9.7 | 39.6 | 57.5 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Samples | 0 | 1 | 0 | 106 | 87 | 6 | 0 | 0 |

![TC after trim over 200 mismatch samples, tt (model, from the sign-off run)](population.png)

## Output noise

VREF's noise sets the threshold jitter of the brown-out comparator. It comes from .noise on the whole IP with its extracted core, in the trim search's fixture (10 ohm supply, trim pins through 1 kohm, 5 pF on vref), from 0.1 Hz to 100 kHz at 20 points a decade. Each corner runs at its sign-off supply and temperature and at its own code from the trim search on the extracted core at 1.8 V. The input source of the analysis is the supply, and only the output noise is used.

| Corner | Code | Supply, temperature | 10 Hz (uV/sqrt(Hz)) | 1 kHz (uV/sqrt(Hz)) | 0.1 to 10 Hz (uV rms) | 0.1 to 10 Hz, integral of the plot (uV rms) | 0.1 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|---|
| tt | 3 | 1.8 V, 27 C | 2.92 | 1.010 | 17.16 | 17.16 | 67.0 |
| ss_cold | 0 | 1.4 V, 0 C | 3.75 | 0.744 | 20.15 | 20.15 | 59.1 |
| fs_cold | 2 | 1.95 V, 0 C | 2.91 | 0.969 | 16.63 | 16.63 | 59.1 |

![Output noise density at vref, .noise runs at tt, ss_cold, fs_cold (extracted core)](noise.png)

The 0.1 to 10 Hz figure is ngspice's own total from a second .noise run over that band. Next to it is our integral of the plotted density, with the power density taken as a power law between points. The two must agree within 2% at every corner, and the full-band total is checked the same way.

These are small-signal figures at the operating point. ngspice's devices make no noise in a transient run, so no transient check of the noise exists. The deck selects the sparse solver (.options sparse), because ngspice 45 refuses .noise under KLU.

The buffer's devices carry nrd = nrs = 0, which keeps its transients from stalling. A noise analysis gives the kit's devices internal drain and source nodes, and with zero resistance ngspice ties them with 1000 S, which the operating point cannot resolve at abstol = 1e-17. ngspice then falls back to a pseudo-transient point with the core far from its working point, without an error. The noise runs therefore use a copy of the netlist in which the buffer's 17 devices take the kit's default nrd and nrs. Every noise run keeps its own operating point, and the section fails if VREF, VCORE, VB or VREG there is more than 0.1 mV from an operating point of the netlist as signed off. The largest difference was 11.2 uV.

## Layout

swaref is drawn as one cell by gdstk scripts (make layout): the core and the buffer with the wiring between them, VDD along the top edge and VSS along the bottom edge. Its bounding box is 151.02 x 168.46 um, or 25441 um2, as gdstk reads it from the drawn GDS.

![Layout of swaref (layout/png.py, drawn GDS)](layout.png)

## Sign-off rows

Every row of the swaref and swaref_core configurations, at its worst point, which is the point nearest its limit. The margin is in the row's unit and is negative when the row is missed. The source is the netlist column of sign-off's values. Sign-off marks every row of the swaref configuration schematic because that configuration still simulates the buffer from its schematic, while the core in those runs is its extraction. The stage-current rows build the core from its schematic, as their words say, and the swaref_core row simulates the drawn core alone (layout).

| Configuration | Row | About | Limit | Worst | Unit | Margin | Where | Status | Source |
|---|---|---|---|---|---|---|---|---|---|
| swaref | vref_typical | buffered reference into 5 pF, typical | 100 to 400 | 204.3 | mV | 104.3 | tt | met | schematic |
| swaref | vref_corners | buffered reference into 5 pF, every corner | 80 to 450 | 112.8 | mV | 32.78 | fs_cold | met | schematic |
| swaref | buffer_error | magnitude of buffered output minus core output; the buffer keeps its headroom down to 1.4 V and 0 C at the slow corner | at most 5 | 1.369 | mV | 3.631 | fs_cold | met | schematic |
| swaref | tc_typical | TC after trim, box method, 0 to 70 C at 1.8 V, typical (extracted core) | at most 60 | 36.27 | ppm/C | 23.73 | tt vdd=1.8 | met | schematic |
| swaref | tc_corners | TC after trim with each corner's own code, box method, 0 to 70 C at 1.8 V (extracted core) | at most 120 | 66.91 | ppm/C | 53.09 | fs_cold vdd=1.8 | met | schematic |
| swaref | well_forward_bias | largest forward bias of the load's source-to-well junction, 0 to 70 C | at most 150 | 108.3 | mV | 41.68 | sf_hot vdd=1.8 | met | schematic |
| swaref | line_sensitivity | line sensitivity, box method, 1.4 to 1.95 V (extracted core) | at most 1000 | 452.2 | ppm/V | 547.8 | fs_cold temp=70 | met | schematic |
| swaref | vref_spread | sigma/mean of VREF under mismatch, untrimmed, 27 C (schematic) | at most 0.03 | 0.02002 |  | 0.009979 | tt temp=27, sigma/mean of 50 samples | met | schematic |
| swaref | phase_margin | buffer phase margin into 5 pF (schematic) | at least 55 | 85.48 | deg | 30.48 | sf_hot | met | schematic |
| swaref | startup | time to within 1% of final value after a 10 us supply ramp to 1.4 V (extracted core) | at most 25 | 19.65 | ms | 5.354 | fs_cold temp=0 vdd=1.4 | met | schematic |
| swaref | power | whole-IP power at 1.8 V and 27 C, typical | at most 80 | 12.86 | nW | 67.14 | tt temp=27 vdd=1.8 | met | schematic |
| swaref | model_agreement | largest difference between the Verilog-A model and the extracted transistors, 0 to 70 C at 1.8 V, typical | at most 1.5 | 0.076 | mV | 1.424 | tt | met | schematic |
| swaref | psrr_100hz (stretch) | PSRR at 100 Hz into 5 pF (transistors) | at least 40 | 54.81 | dB | 14.81 | ss_cold | met | schematic |
| swaref | tc_trimmed_population (stretch) | TC after per-sample trim over 200 mismatch samples (model) | at most 100 | 67.43 | ppm/C | 32.57 | tt | met | schematic |
| swaref | supply_step | largest VREF excursion within 30 ms of a supply drop from 1.95 V to 1.4 V in 10 us | at most 1 | 0.8835 | % | 0.1165 | fs_cold temp=0 vdd=1.4 | met | schematic |
| swaref | supply_step_applied | supply drop that the step bench applied | at least 0.5 | 0.55 | V | 0.05 | tt temp=0 vdd=1.4 | met | schematic |
| swaref | supply_rise | largest VREF excursion within 30 ms of a supply rise from 1.4 V to 1.95 V in 10 us | at most 1 | 0.9166 | % | 0.08344 | fs_cold temp=0 vdd=1.95 | met | schematic |
| swaref | supply_rise_applied | supply rise that the rise bench applied | at least 0.5 | 0.5491 | V | 0.04906 | sf_hot temp=0 vdd=1.95 | met | schematic |
| swaref | supply_dip | largest VREF excursion through a supply dip from 1.95 V to 1.4 V and back, 10 us edges, until 30 ms after it | at most 1 | 0.8836 | % | 0.1164 | fs_cold temp=0 vdd=1.95 | met | schematic |
| swaref | supply_dip_applied | depth of the dip that the dip bench applied | at least 0.5 | 0.55 | V | 0.05 | tt temp=0 vdd=1.95 | met | schematic |
| swaref | dip_recovery_edges | worst time after the supply is back at its value until VREF stays within 1%, dips from the supply to 0 to 1.3 V with 10 us edges and the edges alone, bisection band at the monitor's trip | at most 25 | 21.8 | ms | 3.199 | fs_cold temp=0 | met | schematic |
| swaref | dip_recovery_100us | worst time after the supply is back at its value until VREF stays within 1%, dips from the supply to 0 to 1.3 V with 10 us edges and a hold of 100 us, bisection band at the monitor's trip | at most 25 | 22.37 | ms | 2.628 | fs_cold temp=0 | met | schematic |
| swaref | dip_recovery_1ms | worst time after the supply is back at its value until VREF stays within 1%, dips from the supply to 0 to 1.3 V with 10 us edges and a hold of 1 ms, bisection band at the monitor's trip | at most 25 | 20.82 | ms | 4.177 | fs_cold temp=0 | met | schematic |
| swaref | dip_recovery_10ms | worst time after the supply is back at its value until VREF stays within 1%, dips from the supply to 0 to 1.3 V with 10 us edges and a hold of 10 ms, bisection band at the monitor's trip | at most 25 | 19.82 | ms | 5.179 | fs_cold temp=0 | met | schematic |
| swaref | monitor_vg_load | DC current between vg and the monitor, either sign (schematic) | at most 14 | 143.6 | fA | -129.6 | fs_cold temp=70 | missed, pending | schematic |
| swaref | monitor_current | supply current of the start-up block with its vg monitor, typical (schematic) | at most 0.5 | 0.2464 | nA | 0.2536 | tt temp=27 | met | schematic |
| swaref | startup_top | time to within 1% of final value after a 10 us supply ramp to 1.95 V | at most 25 | 19.73 | ms | 5.273 | fs_cold temp=0 vdd=1.95 | met | schematic |
| swaref | buffer_error_mismatch | buffer error in every one of 50 mismatch samples, 27 C | at most 5 | 5.611 | mV | -0.6114 | tt temp=27 sample 27 | missed, pending | schematic |
| swaref | trim_mismatch | TC after each sample's own trim code, box method, 0 to 70 C at 1.8 V | at most 120 | 90.12 | ppm/C | 29.88 | fs_cold vdd=1.8 sample 14 | met | schematic |
| swaref | trim_reversals | code steps at which VREF at 0 C, VREF at 70 C or their difference turns against the step from code 0 to 7 | at most 0 | 1 |  | -1 | tt vdd=1.8 sample 3 | missed, pending | schematic |
| swaref | power_hot (stretch) | whole-IP power at 1.8 V and 70 C, typical | at most 80 | 73.13 | nW | 6.871 | tt temp=70 vdd=1.8 | met | schematic |
| swaref | gmin_shift | largest node movement when gmin and abstol are 1000 times smaller | at most 0.05 | 0.002945 | mV | 0.04706 | ss_cold | met | schematic |
| swaref | off_gate | unselected trim gate against VREG, codes 0 to 7 and back to 0 | at most 10 | 0.0001213 | mV | 10 | sf_hot | met | schematic |
| swaref | stage_floor_ptype | p-type stage current, the floor that keeps start-up within its budget (core schematic) | at least 4 | 3.881 | pA | -0.1192 | ss_cold temp=0 | missed, pending | schematic |
| swaref | stage_floor_ntype | n-type stage current, the floor that keeps start-up within its budget (core schematic) | at least 4 | 4.501 | pA | 0.5014 | ss_cold temp=0 | met | schematic |
| swaref | stage_over_leakage_ptype | p-type stage current over the junction current on VCORE (core schematic) | at least 10 | 10.07 |  | 0.072 | ss_cold temp=70 | met | schematic |
| swaref | stage_over_leakage_ntype | n-type stage current over the junction current on VB (core schematic) | at least 10 | 6.11 |  | -3.89 | fs_cold temp=70 | missed, pending | schematic |
| swaref | trim_weights | largest error of a trim unit's measured load against one M8 unit, or of a code's load against its units (load runs) | at most 10 | 0.7338 | % | 9.266 | sf_hot | met | schematic |
| swaref_core | core_vcore | core output VCORE of the extracted core alone, trim code 3, loaded by the buffer's input (extracted core) | 80 to 450 | 203.1 | mV | 123.1 | ff_hot | met | layout |

What is not met or not built stands in the pending list, as follows.

```
# What is not met or not built yet, one row each; sign-off prints this list.
swaref:spec:stage_floor_ptype          3.88 pA at ss_cold, 0 C (floor 4 pA, core schematic): a wider M9 meets it only by moving the trim centre, which cost 13 ppm/C of tc_typical's margin, so it stays after three recorded attempts (design notes)
swaref:spec:stage_over_leakage_ntype   6.1 at fs_cold, 70 C and 8.1 at ss_cold, 70 C (at least 10): M7's own source junction grows with its width as its channel current does, and halving the source diffusion broke the TC rows, so it stays after three recorded attempts (design notes)
swaref:spec:monitor_vg_load            143 fA at fs_cold, 70 C and 66 to 80 fA at the other corners, 70 C (at most 14 fA; under 0.1 fA at 0 C, monitor bench, schematic): the re-lift pfet's drain junction alone leaks 66 fA at 70 C. Magic allows no gate around the drain and a shared drain still leaks 40 fA. A thick-oxide switch in series gave 2.27 fA at worst on a scratch schematic but is not drawn, and its operating point at tt, 0 C failed (design notes, monitor attempts 45, 51 to 53)
swaref:spec:buffer_error_mismatch      5.61 mV in sample 27 of 50 at tt, 27 C (at most 5 mV; extracted core, schematic buffer, CI sign-off runs at d874a31 and b2d0a7b): 4.07 mV at worst in earlier CI runs with the same buffer sizes, and one sample now lands near three times the spread of 1.16 mV; a pair of lower offset has not been tried yet (design notes, open cases)
swaref:spec:trim_reversals             one reversal in 6 of 100 samples (tt sample 3, ss_cold 3 and 13, sf_hot 3, fs_cold 3 and 13; extracted core, CI sign-off runs at d874a31 and b2d0a7b) and in 16 of 100 in earlier CI runs: a unit with a low threshold adds far more load when cold than when hot, so its step lowers VREF but raises the slope. An earlier run also counted six at fs_cold where the operating point at 0 C fell back to a pseudo-transient solution with vg near VDD. Units of two strings of three devices counted none, but cost stage_over_leakage_ptype (9.45 against 10), doubled the trim population past sign-off's 30 minutes and were taken out (design notes, failures 47 and 55 to 58, open cases)
swaref_ip                              drawn and signed off alone with its LEF (signoff/swaref_ip.toml: DRC, LVS, LEF, ip_vref at three corners); left are the rows of signoff/swaref.toml moved onto the whole IP's extraction, so the rows marked (extracted core) still simulate the buffer's schematic. On that extraction supply_step read 2.03% at fs_cold, 0 C (single bench runs), because the drawn bias node of the buffer lags the supply; an lvt bias capacitor brought it to 1.36% but is not among the specification's devices (design notes, open cases); the buffer's bias node couples 0.287 fF onto VCORE (0.249 fF of it inside the buffer cell) against about 0.2 fF (layout/coupling.py, whole IP)
```
