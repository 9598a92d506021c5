cusp-mdiv
=========

cusp-mdiv is a self-calibrating translinear current multiplier/divider for the
current-programming loop of a boost PFC controller on IHP SG13G2. It delivers
Iout = Iin1·Iin2/Iin3 for inputs of 5 to 200 uA, from a 3.0 to 3.6 V analog
supply and a 1.08 to 1.32 V logic supply, over -40 to 125 C.

Four diode-connected npn13G2 arrays of 48 emitters form two stacks, D1 over D2
and D4 over D3. D2 and D3 close their base loops through NMOS followers, so each
diode carries exactly its own input. A two-stage Miller OTA compares the stack
tops C and D and drives the output device M0 into D4 until the stacks match, so
Is, kT/q and temperature cancel. The OTA's offset would scale the gain by about
4% per mV. After every reset a six-step successive-approximation search,
written in SystemVerilog, compares the output copy M0o with a 50 uA reference
and sets a 6-bit current trim in the OTA's first-stage load.

```
 IIN1 ─► mirror ch1 ──► C ── D1 ──► MA ◄── follower A ◄── COL2 ◄── mirror ch2 ◄── IIN2
                └─ rough sink 0.9·Iin1 + 40 uA ─► MA         D2: base MA, collector COL2 (cascoded)
 IIN3 ─► mirror ch3 ──► COL3 ─► follower B ─► MB             D3: base MB, collector COL3 (cascoded)
 C ─► OTA(−)  D ─► OTA(+) ─► M0 gate ─► M0 (D4 into MB), M0s (rough sink at MB), M0o (IOUT or K)
 IREF ─► reference copies ─► channels 1 to 3 and the Iref sink at K (calibration only)
 K ─ R_K ─ KREF ─► StrongARM ─► SR latch ─► down-shifter ─► mdiv_cal (SAR) ─► TRIM[5:0]
                                               ─► up-shifters ─► trim DAC ─► OTA load
```

Results
-------

Every analog block is drawn (`layout/`): the input mirrors, the diode quad,
the followers, the OTA, the comparator and the trim DAC. Every transistor
figure below comes from a run in which all six are extracted, with wire
estimates only between the blocks. The whole circuit's runs simulate Magic's
extraction with the fingers of each transistor joined into one instance and
the shorted dummies dropped (`layout/reduce.py`, `make netlists`), which the
sign-off tool matches to the schematic; the blocks' own rows run on Magic's
netlist as extracted. In each run the calibration logic runs as RTL in
the transistor benches; the kit's standard cells inside the trim DAC's level
shifters and beside the logic are simulated from the kit's SPICE netlists, so
the sign-off report marks those rows "on the schematic". The model figures come from the real-number model with each
corner's parameters, taken from block runs of the same netlists. The kit's
typical models at 3.3 V and 27 C apply unless a corner is named. Each figure
was made by `signoff run signoff/mdiv.toml` (the whole circuit, the model and
the logic) or `signoff run signoff/mdiv_core.toml` (the drawn blocks alone) in
one clean-clone CI run of this revision,
with the bench named in the last column; `signoff sim CONFIG BENCH --corner
CORNER` repeats one of them.

| Figure | Value | Limit | Corner | Calibration | Bench |
|---|---|---|---|---|---|
| largest gain error at four multiply and divide points | 0.34% | 4% | typical | after | function |
| same, worst corner | 0.59% | 4% | slow_cold | after | function |
| largest gain error, Iin1 5 to 200 uA, Iin2/Iin3 0.3 to 1.0, Iin3 5 to 200 uA | 0.42% to 0.96% | 4% (2% stretch) | all three, worst slow_cold | after | gain |
| same at Iin1 = 1 uA (stretch) | 0.43% to 1.34% | 4% | all three, worst fast_hot | after | gain |
| unity-gain error at Iin1 = Iin2 = Iin3 = 100 uA, sigma of 30 mismatch samples | 0.64% | 1.2% | typical | after | mismatch |
| same | 9.40% | reported | typical | before (mid code) | mismatch |
| least follower current at (200, 17, 17) uA, 30 samples | 11.9 uA | 5 uA | typical | after | mismatch |
| least distance of the final code from 0 and 63, 30 samples | 7 codes | 4 codes | typical | after | mismatch |
| THD, 100 kHz, Iin1 10 to 200 uA, Iin2/Iin3 = 0.45 | 0.52% to 0.77% | 2% | all three | after | thd |
| OTA loop phase margin at Iout = 1.5 uA | 58.6° to 79.6° | 45° | all three | mid code | loop |
| OTA loop phase margin at Iout = 200 uA | 81.0° to 89.8° | 45° | all three | mid code | loop |
| follower loop phase margin, least point | 56.2° to 57.8° | 45° | all three | mid code | follower |
| Iout against Iref 12 us after reset release | 0.02% to 0.53% | 1% | all three | after | cal |
| supply current, inputs at 100 uA | 1.152 mA | 1.3 mA | typical | after | supply |
| trim span, smaller end, input-referred | 8.85 mV to 9.31 mV | 8 mV | all three | none | trim |
| largest Vce of D2 and D3 | 0.91 V | 1.6 V | slow_cold | after | gain |
| largest Vds difference, input device against its copy | 30.3 mV | 40 mV | slow_cold | after | gain |
| largest IOUT over the supply ramp and with Iin3 = 0 | 434 uA | 500 uA | fast_hot | mid code | clamp |
| comparator, wrong decisions on 50 nA at K | 0 | 0 | all three | none | cmp |
| quad alone, log-domain error at (5, 60, 200) and (200, 5.1, 17) uA | 0.18% to 0.59% | 0.9% | all three | none | quad (mdiv_core) |
| OTA alone, open-loop gain, least of Iout = 1.5, 50, 200 uA | 86.0 dB to 93.0 dB | 80 dB | all three, worst fast_hot | none | ota (mdiv_core) |
| mirrors alone, channel ratio 5 to 200 uA against 50 uA | 0.08% to 0.31% | 0.5% | all three, worst fast_hot | none | mirror (mdiv_core) |
| followers alone with the quad, least loop phase margin | 55.5° to 56.0° | 45° | all three | none | follow_loop (mdiv_core) |
| comparator alone, wrong decisions on 50 nA at K | 0 | 0 | all three | none | cmp (mdiv_core) |
| trim DAC alone, largest step error, non-monotonic steps, centring step | 0.006 LSB, 0, 0.500 LSB | 0.5 LSB, 0, 0.25 to 0.75 LSB | all three | none | trim_dac (mdiv_core) |
| model against transistors, calibrated Iout at 100 uA (both end at code 32) | 0.002% to 0.016% | 1% | all three | after | model |
| model against transistors over the gain points from Iin1 = 5 uA, held code | 0.16% to 0.21% | 0.5% | all three | after | model |
| model, PFC line half-cycle, largest error where Iin1 ≥ 5 uA | 0.28% to 0.56% | 4% | all three | after | pfc |
| model, THD of the line current that Iout programs over the half-cycle | 0.010% to 0.034% | reported | all three | after | pfc |
| logic bench around the model, failed checks in 1701 cases | 0 | 0 | RTL and model | all | logic |
| unknown outputs after reset, RTL and routed netlist | 0 and 0 | 0 | RTL, gates | none | logic, flow |
| routing violations of the calibration logic, sg13g2_stdcell | 0 | 0 | | | flow |
| setup and hold slack at 1 MHz, 5% derate, slow corner | 399.46 ns, 0.292 ns | 0 | slow | | flow |
| setup and hold slack at 1 MHz, 5% derate, fast corner | 399.78 ns, 0.124 ns | 0 | fast | | flow |

The transfer curves and the
error after calibration at typical come from the gain bench and are drawn by
`make` with scripts/plot_transfer.py:

![transfer](doc/transfer.png)

The drawn blocks, from `make pictures` (sizes in `doc/layout.rst` and the
datasheet's area table):

![mirror](doc/mdiv_mirror.png) ![quad](doc/mdiv_quad.png) ![follow](doc/mdiv_follow.png)
![ota](doc/mdiv_ota.png) ![cmp](doc/mdiv_cmp.png) ![trim](doc/mdiv_trim.png)

The datasheet, with the electrical characteristics over the corners, the error
maps before and after calibration, the trim range, the calibration timing, the
PFC half-cycle and the area, is `doc/datasheet.rst`. Rows not met yet, and
parts not built yet, are listed in `signoff/pending`, which CI prints. The
real-number model, its parameters and its runs are described in
`doc/model.rst`. Notes on the design, the crossing runs and the
review runs are in `doc/design_notes.rst`, the floorplan in `doc/layout.rst`,
and the review of the plan with the run that covers each finding in
`doc/design_review.rst`.

Use
---

The sign-off tool `signoff` is needed, beside ngspice, Icarus Verilog (version
13, which carries the model's real-valued ports as they are), KLayout (with its
Python module), the OpenROAD flow scripts under `$FLOW_HOME` with Yosys and
OpenROAD, and the IHP SG13G2 kit under `$PDK_ROOT`. It is the project's
sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that all that failed is in `signoff/pending`.

    make          # builds the logic and the drawn blocks, then the whole circuit at typical and doc/transfer.png
    make check    # the tests, the layout with its own rule checks, then signoff run on every configuration

Further targets, outside CI: `make layout` builds the GDS of the drawn blocks
and measures LU.b and the wide-metal spacing rules on it (layout/kit_rules.py),
`make netlists` extracts them and writes the reduced netlists that the whole
circuit's runs simulate,
`make pictures` writes the layout PNGs, `make quad` runs the extracted quad
alone at the three corners, `make legs` reruns the gain points with the quad's
estimated leg resistance and heat, `make crossings` runs each block's shortest
bench at the crossings and `make review` the design review's runs. `make mismatch_corners` runs the mismatch bench's 30
samples at slow_cold and fast_hot, and `make stalls` the runs that once stopped
at a clock edge. `make flow`
runs the calibration logic through the stock OpenROAD flow alone. `make
datasheet` makes the datasheet's runs that the sign-off run does not
(`benches/extra.toml`: trim_codes, transfer, cal_trace, and `make maps`) and
writes `doc/datasheet.rst` and its plots from them and from the last `signoff
run signoff/mdiv.toml`. `make maps` runs the gain points of two mismatch
samples before and after their own calibration, with every drawn block
extracted. Its samples are set by MAP_SEEDS in the Makefile, which must be the
largest and the median untrimmed error of the last sign-off run, as `make
map_seeds` prints them.
`.ci/run` installs what is missing, runs `make build` (the target that `make`
builds through) and then `make check`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | 0 V | ground and substrate |
| IIN1, IIN2, IIN3 | input | one NMOS diode's gate-source voltage at the pin current | 5 to 200 uA into the pin |
| IOUT | output | 0 to VDDA − 0.8 V | Iin1·Iin2/Iin3 out of the pin, zero during calibration |
| IREF | input | about 1 V | 50 uA calibration reference |
| IBIAS | input | about 1 V | 10 uA bias |
| CLK | input | VDDL | 1 MHz |
| RST_N | input | VDDL | asynchronous reset, release synchronised |
| CAL_EN | input | VDDL | 1 calibrates after reset, 0 keeps the mid code |
| CAL_DONE | output | VDDL | 1 once the code is final and the inputs are back on the pins |
| TRIM[5:0] | output | VDDL | the trim code |

| Block | File |
|---|---|
| input mirrors, reference steering, bias (drawn: layout/mdiv_mirror.py) | cells/mdiv_mirror.spice |
| diode quad, 48 units and 32 dummies (drawn: layout/mdiv_quad.py) | cells/mdiv_quad.spice |
| followers, collector cascodes and their compensation (drawn: layout/mdiv_follow.py) | cells/mdiv_follow.spice |
| Miller OTA, M0 and its copies, output clamps (drawn: layout/mdiv_ota.py) | cells/mdiv_ota.spice |
| comparison node and StrongARM comparator (drawn: layout/mdiv_cmp.py) | cells/mdiv_cmp.spice |
| 6-bit trim DAC and level shifters (drawn: layout/mdiv_trim.py) | cells/mdiv_trim.spice |
| calibration logic in ngspice (d_cosim on Icarus) | cells/mdiv_logic.spice |
| calibration logic | rtl/mdiv_cal.sv |
| calibration logic through the stock OpenROAD flow, 1 MHz | flow/ |
| real-number model of the analog part | model/mdiv_analog.sv |
| model of the chip, the logic around the analog model | model/mdiv_model.sv |
| analog top, used by the chip and the static benches | cells/mdiv_analog.spice |
| top level | cells/mdiv.spice |

Four-quadrant variant
---------------------

A bridgeless (totem-pole) PFC senses its line without a rectifier, so the
line-sense current is a signed sine and the product must program a signed
inductor-current reference. The variant mdiv4q computes Iout = Ix·Iy/Iz for Ix
and Iy of either sign (|Ix| and |Iy| from 5 to 200 uA, Iz from 5 to 200 uA,
|Iy|/Iz from 0.3 to 1.0) and sources or sinks Iout. It works in sign and
magnitude around the unchanged analog top, so the calibrated core keeps its
accuracy at every magnitude. Each input enters a current conveyor that holds
its pin near 1.4 V and passes |I| into the core's input, with a comparator
that gives its sign. The steering sends the core's output to IOUT, or through
a 1:1 sink with a regulated cascode when the signs differ.

```
 IX ─► mdiv_rect X ─► |Ix| ─► IIN1 ┐                      ┌─► IOUT (sourced, P = 0)
 IY ─► mdiv_rect Y ─► |Iy| ─► IIN2 ├─ mdiv_analog ─► M0o ─► mdiv_steer
 IZ ─────────────────────────► IIN3 ┘                      └─► 1:1 NMOS sink, IOUT sunk (P = 1)
       SX, SY ─────────────────────────────────────────────► P = SX xor SY, 0 while CAL_DONE is low
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| IX, IY | input | about 1.4 V, moving under 4 mV over ±200 uA | signed, 5 to 200 uA either way |
| IZ | input | as IIN3 | 5 to 200 uA into the pin |
| IOUT | output | 1.2 V to VDDA − 0.8 V either way | signed Ix·Iy/Iz, positive out of the pin, zero during calibration |
| SX, SY | output | VDDL | the signs, high for a negative input |

The other pins are those of cusp-mdiv. The rectifier (cells/mdiv_rect.spice),
the steering (cells/mdiv_steer.spice) and the top (cells/mdiv4q.spice) are
schematics; the core's six blocks run extracted and reduced as above. The
variant's rows are the project's own, in signoff/mdiv4q.toml on the three
corners of the specification. Each figure below was made by `signoff run
signoff/mdiv4q.toml` with the bench named, after calibration where the core
takes part.

| Figure | Value | Limit | Corner | Bench |
|---|---|---|---|---|
| largest gain error, four sign pairs at (±100, ±100, 100) and (±5, ±60, 200) uA | 0.35% to 0.52% | 4% | all three | function4q |
| sign asymmetry between those points | 0.05% to 0.19% | 0.5% | all three | function4q |
| supply current, both inputs at −100 uA, Iz 100 uA | 1.597 mA | 1.7 mA | typical | supply4q |
| input current lost at a zero crossing at 0.75 uA/us, whole variant | 0.34 to 0.41 uA | 1 uA | all three | crossing |
| largest IOUT burst after that crossing | 73 to 93 uA | reported | all three | crossing |
| rectifier alone: pin movement over ±200 uA | 2.8 to 3.8 mV | 20 mV | all three | rect_dc |
| rectifier alone: magnitude error, 5 to 200 uA either sign | 0.07% to 0.13% | 0.3% | all three | rect_dc |
| rectifier alone: current through both followers at zero input | 4.8 to 6.9 nA | 10 nA | all three | rect_dc |
| rectifier alone: conveyor loop margin at 1, 5, 200 uA either sign, 5 pF pin | 58.0° to 75.4° | 45° | all three | rect_loop |
| rectifier alone: input lost on the 0.75 uA/us ramp | 0.46 to 0.75 uA | 1 uA | all three | rect_ramp |
| rectifier alone: sign asymmetry at 100 uA, sigma of 30 samples | 0.18% | 0.3% | typical | rect_dc |
| steering alone: sunk copy against sourced current, 1.5 to 434 uA | 0.004% to 0.064% | 0.3% | all three | steer |
| model, 20 ms line cycle, largest error where \|Ix\| ≥ 5 uA | 0.38% to 0.58% | 4% | all three | line4q |
| model, THD and second harmonic of the line current | 0.014% to 0.031%, under 0.016% | reported | all three | line4q |
| model against transistors at (−100, 100, 100) uA | 0.015% to 0.017% | 1% | all three | model4q |

The unity-gain sigma in each quadrant and the whole variant's asymmetry sigma
over 30 mismatch samples are too long for CI and run as `make mismatch4q`
(benches/extra4q.toml, 74 CPU-minutes). Its run on this revision read 0.70% to
0.74% after calibration in the four quadrants (limit 1.2%) and an asymmetry
sigma of 0.27% for Ix and 0.16% for Iy (limit 0.3%). The held-code gain grid in four quadrants is not built
yet and is listed in `signoff/pending`, as is the datasheet's section on the
variant. The model of the variant is described in `doc/model.rst`.

| Block | File |
|---|---|
| input rectifier: current conveyor, class-B followers, mirrors and sign comparator | cells/mdiv_rect.spice |
| output steering: sign logic, source switch, regulated-cascode sink | cells/mdiv_steer.spice |
| top of the variant, with the sign down-shifters | cells/mdiv4q.spice |
| model of the rectifier, the steering and the variant | model/mdiv_rect.sv, model/mdiv_steer.sv, model/mdiv4q_model.sv |
