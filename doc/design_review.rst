Design review
=============

The plan of cusp-mdiv was reviewed before design work by hand calculation from
the kit's model cards. A second review of the plan added three cases (rows 13
to 15). The review of the first landing on the schematic gave rows 16 to 27,
and an independent review of the core's floorplan, given only the
specification, the architecture and the floorplan, gave rows 28 to 32. Rows 33
to 39 came up while the drawn OTA's rows were closed, and rows 40 to 44 while
the model, the PFC run and the logic's flow were built. Rows 45 to 49 and 54
to 55 come from the review of the drawn core, the model and the datasheet, and
rows 50 to 53 from the plan of the four-quadrant variant. An independent review
of the whole analog floorplan, given only the specification, the architecture
and the floorplan, gave rows 56 to 60. Rows 61 and 62 came from the mismatch
samples' error maps and the mismatch runs away from typical, and row 63 from
the documents' pin and sigma levels. Rows 50 to 53 are covered by the
four-quadrant variant's runs (signoff/mdiv4q.toml),
with the rectifier and the steering on their schematics. Each row gives the failing case, its severity, the fix and the run that
covers it. Figures are from the schematic at the typical corner unless a corner
is named, after calibration, made by ``signoff sim signoff/mdiv.toml BENCH``
with the bench named. From row 16 on, "extracted" marks a figure with the quad and the OTA drawn
and extracted, and from row 45 on a figure is from all six analog blocks
extracted unless the row says otherwise. Every run named here exists.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 10 22 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - 1
     - Copy mismatch at the middle nodes is multiplied by the input ratio and
       is never calibrated
     - With a sink copy of Iin1 subtracted at MA, a copy error gave a gain
       error scaled by Iin1/Iin2, sigma about 12% at (200, 5.1, 17) uA
     - product fails the gain limit on silicon
     - D2 and D3 are diode-connected through NMOS followers. Each bottom diode
       carries its own input, and the rough sinks at MA and MB only set the
       follower current
     - gain bench at (200, 5.1, 17) and (200, 17, 17) uA among its points:
       0.96% worst point over the corners, extracted. make review, mismatch
       samples at (200, 5.1, 17) uA after calibration: −2.42% to +2.55%,
       sigma 1.23% (29 of 30 samples; one stopped at a clock edge, see the
       design notes)
   * - 2
     - No headroom for the sinks at MA and MB
     - At fast_hot V(MA) is about 0.46 V with 200 uA in the sink, and a
       cascoded sink ran out of headroom
     - blocks the gain limit at fast_hot
     - Row 1 removes the accuracy demand on the sinks. They are plain NMOS
       devices, and a sink in triode only moves the follower current
     - gain bench prints the least Vds − Vdsat of the sink devices:
       0.25 V, and 0.026 V at fast_hot, where the gain error is 0.64%,
       extracted.
       ``make quad`` prints each follower's current at both points and
       corners (20 to 40 uA)
   * - 3
     - Series resistance under-budgeted about three times
     - At slow_cold and (5, 60, 200) uA the stacks differ by 136.5 uA, and
       16 emitters a diode gave 1.2 to 1.6% error
     - blocks the gain limit at slow_cold
     - 48 emitters a diode
     - ``make quad``: log-domain error at (5, 60, 200) uA of −0.39%
       (typical), −0.59% (slow_cold), −0.20% (fast_hot). Gain bench at
       slow_cold: 1.05%
   * - 4
     - Loop budgeted at 50 uA, not at 1.5 uA
     - At fast_hot and 1.5 uA the node-D pole approached the crossover, phase
       margin about 43 degrees, and the current-dependent delay added HD2
     - risks the phase margin and THD limits
     - Miller capacitor of about 1.95 pF with an rppd nulling resistor (first
       5.2 kohm, now 60 squares, row 33),
       crossover near 3.6 MHz at 1.5 uA and 1.1 MHz at 200 uA (typical)
     - loop bench, Iout = 1.5 uA at Iin3 17 and 200 uA: 70.1 degrees
       (80.2 at slow_cold, 59.2 at fast_hot), extracted, with the second
       stage and nulling resistor of row 33. THD bench at Iin3 17 and
       200 uA: 0.63% (0.77% at slow_cold), extracted
   * - 5
     - The MB mirror made a doublet near crossover
     - At (200, 17, 17) uA the mirror's lag let Iout reach D3 through a zero
       near 2.3 MHz
     - risks the high-current phase margin
     - The mirror at MB only biases follower B, whose loop takes the changes
       of Iout
     - loop bench at Iout = 200 uA: 82.4 degrees least over the corners,
       extracted. make review, output step at fast_hot: overshoot under
       0.03%, 1% settling in 585 ns
   * - 6
     - Centring cell of the wrong polarity
     - A cell on during the decisions and off after leaves +½ to +1½ LSB
     - blocks the calibration accuracy limit
     - The cell is off during the decisions and switched on with the final
       code, steered like a set bit
     - cal bench: 0.04 to 0.54% over the corners, extracted. logic bench
       on the model: untrimmed offset swept over the trim range in 0.24 LSB
       steps, two LSB sizes, comparator thresholds of 0 and ±3 mV, 1656
       cases, every in-range case within one code of the ideal, residual at
       most 0.531 LSB
   * - 7
     - Trim span short at one end
     - Mid code 100000 leaves 31 LSB above it, 7.87 mV at slow_cold
     - blocks the trim span limit at slow_cold
     - DAC unit taken from the OTA tail; its length sets the smaller end near
       8.85 mV (row 19)
     - trim bench, smaller end: 8.85 mV at slow_cold; make crossings: 8.89 mV
       at slow_cold with 3.6 V, 8.71 mV least (sf)
   * - 8
     - Calibration residual budget did not close
     - With the true LSB the residual reached about 1%
     - risks the calibration accuracy limit
     - R_K of 164 kohm and an LSB of about 0.3 mV at typical, with the
       compensation of row 4
     - cal bench: 0.54% at slow_cold, extracted. make review, settling after
       a 16-code step: 0.092 code at slow_cold against 1/8, 0.087 at
       slow_cold with 3.6 V, 0.060 at fast_hot (row 34)
   * - 9
     - Mismatch outside the calibrated path
     - Eight untrimmed devices gave sigma of 1.5 to 1.9% against the 1.2%
       limit
     - risks the unity-gain sigma limit
     - M0o itself is compared at K. The remaining copies are large devices in
       strong inversion
     - mismatch bench, 30 samples: 0.59% after calibration, 7.76% before,
       extracted; copy ratios printed per sample (row 20)
   * - 10
     - Zero inputs
     - Iin3 = 0 drove M0 to several mA
     - minor for the limits, serious in a PFC controller
     - Current clamp and upper clamp of the M0 gate (row 21)
     - clamp bench, Iin3 = 0 then 17 uA and Iin1 through zero: row
       output_clamp, 434 uA at fast_hot, extracted; recovery to 1% in 0.24
       to 0.58 us, extracted
   * - 11
     - Clock absent or stopped
     - With no clock the inputs stayed on the reference and IOUT read about
       50 uA
     - minor
     - IOUT carries no current while the inputs are on the reference
     - logic reset test: no unknown output. logic bench on the model, clock
       stopped for 5 us after each of the rising edges 0 to 10, held high and
       held low: CAL_DONE low and IOUT at zero while the inputs are on the
       reference, 22 cases, no failure
   * - 12
     - Reference copies dumped after calibration
     - Steering three 50 uA copies to a dump made the supply about 1.23 mA
     - minor
     - Copies switched off after calibration
     - supply bench: 1.152 mA, extracted
   * - 13
     - D2 and D3 above their Vce rating
     - With emitters at VSS, Vce equals the collector voltage, MA plus the
       follower's Vgs, up to 1.9 V at slow_cold against the 1.6 V rating
     - device overstress in normal operation
     - NMOS cascodes between each collector and its COL node, gate at CASG.
       The channel output and the follower gate stay on COL
     - own row quad_vce_max on the gain bench: 0.84 V, 0.91 V at slow_cold,
       0.74 V at fast_hot
   * - 14
     - A 5% error in the rough sink turns the follower off at 200 uA
     - At (200, 17, 17) uA a sink of 10 uA over the copy leaves follower B no
       current when the copy is 5% low, and D3 saturates
     - gain error on silicon
     - Fixed part of both sinks raised to 40 uA beside a copy of 0.9 of the
       current
     - own row follower_min on the mismatch bench, 30 samples at
       (200, 17, 17) uA: least 10.6 uA
   * - 15
     - The 200 uA phase margin could be taken at its easiest Iin3
     - Follower B's loop slows with Iin3. At Iin3 = 5 uA a copy error at MB
       can reverse the loop's sign
     - risks oscillation at low Iin3
     - The 200 uA point is run at Iin3 of 5, 17 and 200 uA and with the MB
       copy moved by ±10 uA, and the least margin is reported
     - loop bench: 83.5 degrees, the least of the five 200 uA points
       (88.7 at Iin3 = 5 uA, 87.2 and 94.7 with the copy moved by +10 and
       −10 uA)
   * - 16
     - Input cascodes collapse at low current and 125 C
     - At 5 uA and fast_hot the input node fell below the cascode's gate less its Vgs, the input cascode went into triode, and the copy read +1.05% (NMOS) and +0.66% (PMOS): 3.53% at (5, 5.1, 17) uA
     - risks the gain limit once extracted
     - The input devices are plain diodes, and each copy's cascode gate comes from a one-tenth replica of its channel, so each copy sits at its diode's Vds from 5 to 200 uA
     - gain bench, own row mirror_vds_match (at most 40 mV): 30.3 mV at slow_cold, 20.4 mV at fast_hot, extracted; gain error 0.64 to 0.96%, gain_error_2pct met at every corner
   * - 17
     - Gain grid skips Iin3 below 17 uA
     - Legal inputs include Iin3 = 5 uA (ratio 1.0) and 10 uA (ratios 0.5 to 1.0)
     - coverage
     - Iin3 = 5 uA (ratio 1.0) and 10 uA (ratios 0.5, 1.0) added to the gain bench
     - gain bench, every corner
   * - 18
     - Trim headroom taken by the quad's instance mismatch
     - Untrimmed sigma 10.8%, sample 23 needed code 60 of 63
     - trim headroom, yield
     - Each diode is twelve units of Nx = 4; the OTA's first-stage load is 8u/8u
     - mismatch bench, 30 samples: untrimmed sigma 7.76%, extracted; own row trim_headroom (at least 4 codes): 15
   * - 19
     - LSB and span set without the mismatch run
     - 0.36 mV a step is 1.8% of gain at −40 C
     - cal accuracy against trim headroom
     - The largest untrimmed offset is about 2.5 mV, so the 8 mV floor sets the span; the unit is 1/300 of a tail unit
     - trim bench: 8.85 mV at slow_cold, extracted; cal bench: 0.34%, 0.54% (slow_cold), 0.04% (fast_hot), extracted; the crossings in the design notes
   * - 20
     - Uncalibrated copies smaller than planned
     - The three IREF copies and the K sink were 160 um²
     - margin
     - 360 um² each (60u/6u), one matched group
     - mismatch bench: calibrated sigma 0.59%, extracted; copy ratios printed per sample, sigma 0.31 to 0.33%
   * - 21
     - IOUT spike at power-up
     - IOUT peaked at 0.94 mA during the ramp with CAL_EN low
     - a PFC start-up pulse
     - Pull-down of the second stage limited at twice its current (now near 120 uA), current clamp at a 1/29 replica with gain 10, upper clamp from a full-size replica at 30 nA
     - clamp bench, own row output_clamp (at most 500 uA): 413, 419, 434 uA (typical, slow_cold, fast_hot), extracted
   * - 22
     - Benches name the kit by an absolute path; the static benches repeat the top's wiring
     - harness.sp, core.sp and the corner headers named /opt/pdk
     - portability
     - Kit cells through signoff's include with $PDK_ROOT; one analog top (mdiv_analog) used by the chip top and every static bench; corner headers written by the Makefile
     - CI on a clean clone
   * - 23
     - Heat from M0 into the quad
     - 0.1 K between the stacks moves the gain by about 1.5%
     - gain error and distortion at line frequency
     - Output group at the OTA's far end, at least 50 um from the quad on its axis; rows mirrored so each stack has an outer and an inner pair
     - floorplan estimate (layout/legs.py): about 1 mK between the stacks at 2 mW, 0.015% of gain; make legs
   * - 24
     - Probes do not survive extraction
     - Benches read inner nodes and devices of the quad and the OTA
     - unity_sigma, follower_min and gain_error would fail once drawn
     - Follower drains measured through 0 V sources in the analog top, K2, K3 and the follower gates brought out as ports, OTA probes dropped
     - every bench runs on the extracted core (signoff run)
   * - 25
     - Follower loops not shown stable
     - Hand estimate of about 20 degrees for follower B at (5, 60, 200) uA
     - risks oscillation
     - A 30 um MIM from each follower's gate to its source, and 30 um MIMs from the collector nodes to ground
     - follower bench, locked row follower_phase_margin: 55.2 to 56.7 degrees over the corners, extracted; the crossings in the design notes
   * - 26
     - Extraction cannot see the quad's leg resistance or the heat from M0
     - A 1.1 ohm leg gives 0.73% at slow_cold
     - the layout's gain errors go unjudged
     - Leg resistance and temperature rise estimated from the drawn geometry
     - make legs: largest change of the gain error 0.084% (typical), 0.110% (slow_cold), 0.062% (fast_hot), each at (200, 5.1, 17) uA, with 2 mW of heat and the 60 uA second stage
   * - 27
     - The model can land one code from the transistors
     - One LSB is 1.1 to 1.8% of gain
     - model_agreement flips on small changes
     - The model takes the comparison at K from a DC run of the core on the
       reference at the transistors' final code and its two neighbours, and
       the comparator's threshold from a ramp on the comparator alone
     - model bench: both searches end at code 32 at every corner, Iout
       within 0.012% (see row 41)
   * - 28
     - Most quad units were far from a contacted substrate tie
     - The units' p+ rings had no contacts and the only ties were at the port edge, 113 um from the farthest unit
     - latch-up
     - Every unit's ring is contacted into Metal1 strips along its row, taken to the VSS trunk
     - layout/kit_rules.py: LU.b 0; signoff drc and lvs of mdiv_core
   * - 29
     - D1 and D4 legs differ because the trunks are fed from the port edge
     - Up to 25 uV at (200, 5.1, 17) uA, 0.125% at slow_cold
     - margin
     - No change; the error is within the series-resistance budget and make legs measures it
     - make legs (row 26)
   * - 30
     - The floorplan did not describe the drawn array
     - Row order, band height and heating order in the text differed from the script
     - minor
     - Floorplan rewritten from the script's constants
     - layout floorplan
   * - 31
     - The output group dissipates about 2 mW, not 1 mW
     - M0, M0s and M0o at 200 uA and 3.6 V with IOUT at 0 V
     - minor
     - Estimates use 2 mW
     - layout/legs.py
   * - 32
     - C and D had different neighbours in the array
     - About 19 fF more on D than on C
     - minor
     - VSS bands beside the outer rows
     - extraction: 311 fF on C and on D
   * - 33
     - Second-stage load out of saturation at the top of the output swing
     - ota bench, fast_hot, Iout = 1.5 uA: 65.3 dB against 80 dB. OUT sat
       0.33 V below VDDA and the 2u/2u load units on PB (Vdsat 0.35 V) were in
       triode, 19 uS together
     - blocks the OTA gain limit
     - The load has its own reference PL at one eighth of the tail unit's
       current density (Vdsat 0.19 V). The second stage runs at 60 uA with xn2
       (24u/4u) at the first-stage load's density, and rz is 60 squares: the
       load change alone left 45.7 degrees of loop margin at 1.5 uA (three
       attempts in the design notes)
     - ota bench (mdiv_core): 86.0 dB at fast_hot, 93.0 dB typical, extracted;
       loop bench: 59.2 degrees at fast_hot, extracted
   * - 34
     - Trim settling above 1/8 code at the decision
     - make review, 16-code step at 50 uA: 0.131 code at slow_cold 480 ns
       after the step
     - a wrong bit costs up to one LSB of calibration accuracy
     - The fix of row 33; rz chosen against this run (50 to 70 squares gave
       0.03 to 0.11 code)
     - make review: 0.092 code at slow_cold, 0.087 at slow_cold with 3.6 V,
       0.060 at fast_hot, extracted
   * - 35
     - The ota bench read a gain from a state that is not a DC solution
     - 200 uA, slow_cold, extracted: Newton met a NaN in the bench diodes'
       self-heating and the transient fallback held D at 0 V on its 1 F
       capacitor
     - a figure without meaning
     - 1 Tohm from every node to ground (rshunt) in the ota bench
     - ota bench: every point converges without the fallback; the gain moves
       by under 0.01 dB
   * - 36
     - Miller capacitor's bottom plate on the first stage's output
     - xcc had its Metal5 plate, with its substrate capacitance, on TRIMA
     - minor
     - Terminals swapped: bottom plate on CZ
     - signoff lvs of mdiv_core
   * - 37
     - The ota bench's diodes were not the drawn quad's
     - D was loaded by six Nx = 8 instances against the drawn twelve of Nx = 4
     - minor
     - Twelve Nx = 4 units for D4 and for the matched diode at C
     - ota bench
   * - 38
     - Whole-circuit transients stop at clock edges on the extracted quad
     - A 1e-20 s step on a quad unit about 1.5 ns into a clock edge, with a
       NaN in the self-heating temperature limiter: thd at slow_cold, the
       ksink_ratio fault's cal, mismatch sample 6, a ratio-39 sample and the
       cal bench at the ss_bcs crossing, each with some step and tolerance
       settings and not with others
     - a run without a figure; in CI a failed check, never a pass
     - Partly mended: every whole-circuit transient at most 5 ns a step, gmin
       10 pS, abstol 10 pA. The cause in the solver is not found
     - signoff run of mdiv.toml: every run through. Outside CI the ss_bcs cal
       deck and one ratio-39 sample of 30 still stop (design notes)
   * - 39
     - The gain bench depended on the case of the project's folder
     - A clean clone under a folder name with capitals: ngspice lowercased
       the d_cosim path of the composed calibration deck and the three gain
       runs stopped
     - CI fails on some machines
     - benches/compose.py links the compiled logic beside the deck under a
       lowercase name
     - tests of compose.py; signoff sim of the gain bench from such a folder
   * - 40
     - The gain bench simulated the OTA as a schematic
     - The tool's netlist for a command bench holds only the cells that the
       bench lists. The gain bench listed the quad alone, so the schematic OTA
       stood in for the drawn one in every gain figure since the OTA was drawn
     - figures labelled extracted that were not
     - The gain, model and pfc benches list every block
     - gain bench in signoff run of mdiv.toml, figures renewed in the README
   * - 41
     - The model's agreement row does not reach a code boundary
     - At the three corners the untrimmed offset is small and both searches
       end at code 32, so the row shows the trim weights and the loop but not
       a decision within a fraction of a code of its threshold
     - coverage
     - None in the row, which is fixed at 100 uA and the corners. The logic
       bench sweeps the untrimmed offset across the trim range in steps of a
       quarter code or less
     - model bench; logic bench
   * - 42
     - The flow platform's Liberty is older than the kit's
     - The platform's copies are revision 0.1.3 and the kit's 0.1.4, about
       7,000 lines apart in pin capacitance ranges and conditions. Hold slack
       at slow differed by 1 ps
     - minor
     - The flow repairs and times on the kit's Liberty
     - flow bench
   * - 43
     - The kit's cell models lose their ifnone paths in Icarus
     - Compiling the routed netlist with the kit's Verilog cells gives 68
       "sorry" messages on ifnone with an edge-sensitive path; Icarus drops
       those zero-delay paths
     - minor, the reset test is functional
     - The flow bench's reader accepts exactly that message and fails on any
       other
     - flow bench, gate_reset row
   * - 44
     - The flow times both corners on one RC extraction
     - Slow and fast timing use the routed design's nominal parasitics, not
       the largest at slow and the least at fast
     - minor at 1 MHz; the least hold slack is 0.12 ns at fast, on a direct
       flip-flop to flip-flop path
     - None
     - flow bench
   * - 45
     - The datasheet's error maps before and after calibration are the same
     - The nominal circuit has no offset, so its calibration ends at code 32,
       the mid code that the maps before calibration hold; the six maps paired
       up identically (typical 0.72%, slow_cold 0.96%, fast_hot 0.64% both
       ways)
     - the datasheet's main claim was not shown
     - Maps before and after calibration for two fixed-seed mismatch samples,
       the one with the largest untrimmed error and one near the median, each
       with its code, beside the nominal maps after calibration at the three
       corners
     - make datasheet (make maps), seeds in the Makefile, checked against the
       sign-off run's mismatch samples by scripts/datasheet.py
   * - 46
     - The model is compared with the transistors at one point
     - model_agreement is taken at 100 uA and code 32, while the PFC half-cycle
       uses the model from 5 to 200 uA, where the channel tables are
       interpolated in ln(I) between six currents
     - the PFC figure rested on an unchecked range
     - The model bench also holds the transistors' code over the gain bench's
       points from Iin1 = 5 uA up and runs the model at the same points and
       code; project row model_points, at most 0.5%. It does not reach a
       decision near a code boundary (row 41), which the logic bench covers
     - model bench, row model_points: 0.193%, 0.210% and 0.159% at typical,
       slow_cold and fast_hot (clean-clone CI, all six extracted), after the
       model took in the quad's series term; 0.675% at slow_cold before it
   * - 47
     - The clock-edge stall was unexplained, and the notes blamed the wrong
       thing
     - The cal deck at ss_bcs stopped at a clock edge with a 6.25e-21 s step;
       every quad unit read NaN after the stop. The notes named the first D1
       unit and the self-heating limiter's NaN message, which is printed once
       at the operating point. A transient with the thd bench's set-up and
       Iin1 from 0 to 200 uA stopped at the 11.5 us edge at slow_cold, and 2 of
       30 mismatch samples at slow_cold stopped at the 9.5 us edge
     - any change to the core or a new bench could make CI fail by chance
     - The thermal-node mechanism (the node swinging to absolute zero within a
       failed step) was tested and rejected: with the HBT card's thermal
       capacitance raised a thousandfold in a diagnosis copy, the run stopped at
       the same instant. The trigger is removed at its cause: every bench clock
       is a PWL with a point every 0.5 ns through each 5 ns edge, so no step
       jumps across the switching points. Design notes corrected
     - make stalls (cal at ss_bcs 0.539%, the zero-crossing sine at slow_cold
       through to 24 us), make mismatch_corners (30 samples at slow_cold);
       cal at typical 0.34257% against 0.34256% with the pulse clock
   * - 48
     - No wire estimate between drawn blocks at C, D, TRIMA and TRIMB
     - mdiv_analog held estimates for G, K and the CAL lines only
     - the loop and trim rows ran on less capacitance than the chip has
     - 25 fF on C, 5 fF on D, 10 fF on TRIMA and TRIMB from the floorplan's
       distances; with the follower, mirror and trim DAC drawn, their own
       inter-block nets (MA, MB, K2, K3, COL2, COL3, LCLK) moved into the
       analog top as well
     - loop, cal, trim and settle benches on every later run
   * - 49
     - CI was at its time aim with two blocks extracted
     - A clean clone took 29.2 minutes on 8 cores and about 177 CPU-minutes
       summed over the run folders (mismatch 57, gain 26, model 17, thd 12,
       follower 12, pfc 11, the channel_cascode fault 11); four more
       extracted blocks add to each
     - a 2-core machine would come close to CI's two hours
     - Each bench's time recorded before and after; the held-code and
       follower points start from their own nodeset; the mismatch run is 20 us
       instead of 26; the channel_cascode fault is judged on the mirror alone.
       With all six blocks extracted a clean clone took 39.2 minutes and 261
       CPU-minutes, because Magic's netlists hold a device for every finger and
       dummy (840 against about 390). The whole circuit now simulates them with
       each transistor's fingers joined (m) and the shorted dummies dropped
       (layout/reduce.py, 293 devices), matched to the schematic by the
       sign-off tool: 14.1 minutes and 88.7 CPU-minutes, both configurations
       at SIGNOFF PASS
     - .ci/run on a clean clone, times in the design notes ("CI time with every
       block extracted")
   * - 50
     - The variant's supply budget counted the rectifiers at half
     - Each conveyor draws its pin current from VDDA and the copy into the
       core again, 2·|I| either sign: 400 uA at inputs of 100 uA, so 1152 +
       400 + 80 uA passed the 1.6 mA first planned
     - the variant's supply row would fail by design
     - 2·|I| a rectifier budgeted, the rectifiers' own bias near 11 uA each
       and the steering's 14 uA, the row set at 1.7 mA with both inputs
       negative; the specification's 1.3 mA row keeps binding cusp-mdiv
     - supply4q (signoff/mdiv4q.toml): 1.597 mA at typical, both inputs at
       −100 uA
   * - 51
     - The sign asymmetry cannot be held with 300 um² mirrors
     - Two NMOS mirrors carry one sign only (the rectifier's inverting mirror
       and the steering sink); a 300 um² pair has a threshold sigma of
       0.57 mV, about 0.7% of asymmetry
     - even harmonics of the line current
     - Both mirrors sized from the kit's cards at about 1920 um² a device
       (320u/6u in the rectifier, 160u/12u in the sink)
     - rect_asymmetry_sigma 0.181% over 30 samples (rectifier alone);
       sign_asymmetry 0.051% to 0.193% over the corners (function4q points);
       make mismatch4q, whole variant: asymmetry sigma 0.267% (x) and
       0.164% (y), unity-gain sigma 0.70% to 0.74% in the four quadrants
   * - 52
     - IOUT cannot sink down to 0.8 V
     - A sink whose copy holds its diode's Vds sits near 1.0 V plus a
       cascode's 0.2 to 0.3 V at 200 uA, slow_cold, and no fixed cascode gate
       fits 1.5 to 434 uA
     - the variant's output range and steering budget would fail
     - IOUT range 1.2 V to VDDA − 0.8 V either way; two small amplifiers hold
       the sink's input and copy drains at one level that tracks the gate
       down by one Vgs, under an upper cascode against impact ionisation
     - steer_sink (block bench, 1.5 to 434 uA at 1.2 V and VDDA − 0.8 V):
       0.0037% to 0.064%; its loop margin at least 82.2°
   * - 53
     - The dead zone is crossed in the amplifier's linear range
     - With the follower gates tied, the amplifier crosses a 2 V gap at 1 uA,
       fast_hot, with a 5 pF pin: 1.65 uA lost and 0.36 V on the pin on a ramp
       at ten times the line's slope
     - the zero-crossing row and the pin-level claim would fail
     - The follower gates are held apart by a replica pair at 5 nA, coupled by
       3 pF, with p+ poly in the compensation so the proportional gain holds
       at 125 C; a start-up path lifts GN after a supply ramp
     - rect_lost 0.46 to 0.75 uA, rect_through 4.8 to 6.9 nA (rectifier
       alone); crossing_lost 0.34 to 0.41 uA (whole variant)
   * - 54
     - ``make`` failed on a fresh clone
     - In a clean clone ``make`` stopped after 1 s with "layout of mdiv_quad:
       there is no file build/gds/mdiv_quad.gds", because ``all`` built the
       logic only; CI built with ``make rtl layout`` and passed
     - the README's main command failed for every new user
     - ``all`` and ``check`` depend on one target, ``build`` (the logic and
       every drawn block), and ``.ci/run`` builds through it
     - ``make`` in a clean clone
   * - 55
     - Mismatch away from typical was not recorded, and one sample was the
       worst at every corner
     - Outside CI: sigma after calibration 0.83% at slow_cold (28 samples),
       0.63% at fast_hot; sample 21 the worst at every corner (−2.15% at
       slow_cold, copy ratios 1.0028, 1.0021, 0.9992 and K 0.9945)
     - a 3-sigma part near 2.5% at −40 C before any gain point's own error
     - ``make mismatch_corners`` runs 30 samples at slow_cold and fast_hot.
       The reference copies (xmr, xmk, xmv, xqr, xqr1 to xqr3), whose K-sink
       copy set sample 21, went from 360 to 720 um² each at W/L 10
     - make mismatch_corners, recorded in the design notes
   * - 56
     - No Kelvin sense at C and D
     - Resistance between an OTA gate tap and a diode carries stack current:
       20 ohm on D at 150 uA above the calibration current is 3 mV, about 12%
       of gain; the estimates held capacitance only
     - high, had the wiring been drawn that way
     - The mirror's and the OTA's C wires meet on the quad's C trunk, so C is
       sensed where its current enters. The OTA's gate taps D at its own port
       edge, and the 40 um to the quad is TopMetal1 10 um wide, 0.07 ohm in
       the analog top (0.04% at 200 uA); the MA and MB sinks land on the quad's
       trunks
     - gain bench with rwd in cells/mdiv_analog.spice
   * - 57
     - LU.b counts every part of every N+ area, and pin-connected drains are
       unguarded
     - A finger's far end more than 20 um from a one-sided tie; the switches
       whose drains are IIN1 to IIN3 next to PMOS rows
     - medium
     - Ptap strips on both long sides of every NMOS row of the new blocks;
       the kit deck's LU.a and LU.b and kit_rules.py pass on every drawn cell.
       No closed guard ring: the pins are on-chip nets from the controller's
       current sources, not pads
     - make layout (kit_rules.py), drc in signoff/mdiv_core.toml
   * - 58
     - The floorplan quoted one spacing tier of the wide-metal rules
     - 0.22 um on Metal1 and 0.24 um on Metal2 to Metal5 apply to wide metal
       over any run; the OTA's output group and the D2/D3 return had no width
     - low
     - Every tier written into the floorplan; the D2/D3 return 5 um, VDDA and
       VSS in a star at the core's pins. The kit deck checks every tier
     - drc in signoff/mdiv_core.toml
   * - 59
     - The trim array's unit count in the floorplan was wrong
     - The floorplan said 127 binary units; the DAC has 63 binary units and a
       centring unit of one. The centring unit is half an LSB because each bit
       steers its units from one side of the load to the other, so a step of
       the difference is two units, while the centring unit is dumped when off
     - low, the text only
     - Floorplan corrected; the trim DAC's own row trim_dac_centre holds the
       centring step at 0.25 to 0.75 LSB
     - trim_dac bench in signoff/mdiv_core.toml: 0.500 LSB at every corner
   * - 60
     - Routes across the column were not planned, and K's estimate was low
     - CALH and CALHB switch 3.3 V past C, D, MA, MB, K and G; IOUT carries
       the PFC's ripple; K at 350 um is 42 fF by the plan's own figure, written
       40 fF
     - low
     - CALH and CALHB run below the follower with VSS on both sides, IOUT goes
       from M0o straight to a top-edge pin; K's estimate is 45 fF
     - floorplan in doc/layout.rst, cells/mdiv_analog.spice
   * - 61
     - Mismatch moves the gain at low input currents, where no row looks
     - The maps of two fixed-seed samples at typical, each after its own
       calibration: sample 1 (code 35) reads −6.58% at (5, 5, 5) uA and −7.13%
       at Iin1 = 1 uA, +1.77% at (200, 200, 200) uA; sample 2 (code 39) −2.87%
       at (5, 5, 10) uA. The channel mirrors run in weak inversion at 5 uA,
       where a threshold mismatch of their NMOS and PMOS pairs moves a
       channel's ratio about three times as much as at the 50 uA of
       calibration, and the architecture's mismatch budget covers the
       calibrated mirrors from 50 to 100 uA only. The specification's gain
       row is nominal and its mismatch row is at 100 uA, so nothing fails
     - high for a PFC controller at light load, outside the specification's
       rows
     - Not fixed in this landing. The channel pairs need about four times the
       area a device to halve the spread at 5 uA, which costs headroom and
       pole frequency at C, or a second calibration point at low current; a
       row on the gain grid under mismatch comes with that change
     - make maps (MAP_SEEDS 1 2, mirror, quad, OTA and trim DAC extracted);
       with all six extracted, the datasheet's sample maps: sample 26 (code
       52) at most 2.49% after its calibration, largest at low Iin2 and Iin3,
       sample 11 (code 37) at most 0.63%. On the reduced netlists, whose
       samples draw anew, sample 6 (code 56) reads at most 3.33% and the
       median sample 18 (code 27) 3.46% over the gain points after their
       calibration, 4.66% at Iin1 = 1 uA
   * - 62
     - The trim range is nearly used up at fast_hot under mismatch
     - ``make mismatch_corners`` on the reduced netlists: sample 6, the one
       with the largest untrimmed error (−22.6% at typical), ends at code 61
       at fast_hot, two codes from the end, and the codes spread with a sigma
       of 10.3 there against 8.9 at typical. Every sample still calibrates
     - medium: a sample a little further out would end at the range's end
       and keep part of its offset; the trim_headroom row is held at typical
       only, where the least margin is 7
     - Not fixed in this landing. A wider trim span costs a coarser LSB, which
       the calibration accuracy row limits; the margin at fast_hot is
       recorded with the corner runs
     - make mismatch_corners, design notes ("Mismatch away from typical")
   * - 63
     - Pin and sigma levels misstated
     - Pins stated 0.9 to 1.5 V, unmeasured; the 0.64% sigma holds at 100 uA
       only, exceeds 1.2% near 5 uA
     - low, text only
     - README and datasheet corrected
     - design notes ("Pin and sigma levels misstated")
