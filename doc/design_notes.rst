Design notes
============

Failures met while building the first cut of cusp-mdiv, each with its cause and
its fix. Figures are from the schematic.

Diode quad alone
----------------

``make quad`` runs mdiv_quad from ideal bench sources, with the sinks at MA and
MB set to 0.9 of their current plus 40 uA and the cascode gate from two NMOS
diodes, at the three corners (schematic, no calibration involved). The
log-domain error is exp((V(C) − V(D))/(nf·VT)) − 1, the gain error that the quad
would give with an ideal OTA.

.. list-table::
   :header-rows: 1

   * - Point (Iin1, Iin2, Iin3)
     - Corner
     - Log-domain error
     - Follower A
     - Follower B
     - Vce of D2, D3
   * - (5, 60, 200) uA
     - typical
     - −0.39%
     - 39.6 uA
     - 40.1 uA
     - 0.70 V, 0.58 V
   * - (5, 60, 200) uA
     - slow_cold
     - −0.59%
     - 39.6 uA
     - 40.1 uA
     - 0.79 V, 0.68 V
   * - (5, 60, 200) uA
     - fast_hot
     - −0.20%
     - 39.6 uA
     - 40.1 uA
     - 0.58 V, 0.43 V
   * - (200, 5.1, 17) uA
     - typical
     - +0.25%
     - 20.0 uA
     - 34.0 uA
     - 0.83 V, 0.78 V
   * - (200, 5.1, 17) uA
     - slow_cold
     - +0.45%
     - 20.0 uA
     - 34.0 uA
     - 0.91 V, 0.86 V
   * - (200, 5.1, 17) uA
     - fast_hot
     - +0.11%
     - 20.0 uA
     - 34.0 uA
     - 0.73 V, 0.67 V

The error at (5, 60, 200) uA is the series resistance term, which the 48
emitters a diode keep below 0.6%. The follower currents are set by the fixed
40 uA less 0.1 of the diode current, since the bench sinks are exact.

Loop probe gave a false margin
------------------------------

The first loop bench broke the OTA loop in one copy of the core and shared
nodes between the copy driven by the voltage probe and the copy driven by the
current probe. The two copies then loaded each other and the margin was
meaningless. The loop bench now uses two complete copies of the core that share
only the supplies, with the voltage probe in one and the current probe in the
other, both between the OTA output and the M0 gate.

The sign of the first loop-gain formula was also wrong, which turned a stable
loop into an apparently unstable one. The formula used now,
T = -(ib² - ia·vb + ib)/(ib² - ia·vb), was checked on a one-pole loop with a
known answer before it was used on the core.

OTA crossover too high
----------------------

With the first compensation the loop crossed over at about 9 MHz with a phase
margin of 14 degrees at Iout = 1.5 uA. The Miller capacitor was raised to a
36 um by 36 um MIM (about 1.95 pF) with a 5.2 kohm rppd nulling resistor, and the
first-stage pair was sized for gm1 of about 70 uS. The margins at typical were
then 60.9 degrees at 1.5 uA and 83.5 degrees at 200 uA (loop bench, schematic).
The nulling resistor was later raised to 80 squares (see "Current clamp lost to
the second stage").

Bias line coupling in the OTA
-----------------------------

The OTA's PMOS bias line (PB) is shared by the tail, the second stage and the
trim units. Without decoupling, signal on PB disturbed the loop response. A
20 um by 20 um MIM from PB to VDDA decouples the line.

Lower clamp with body effect
----------------------------

The first lower clamp of the M0 gate sensed M0's current with a device whose
threshold moved with its source voltage, so its level was not set by a current.
It was replaced by a replica of M0 (xcp) at a 10 uA threshold whose excess
current is mirrored into the OTA output. The replica is now 1/29 of M0 with a
gain of 10 (see "Clamp loop rang at slow_cold").

Trim step five times too large
------------------------------

A trim unit of 1/48 of a tail unit gave an input-referred step of about 1.5 mV,
about 6% of gain, far coarser than the 1% that cal_accuracy allows. The unit
became a 0.3 um by 72 um PMOS, 1/240 of a tail unit, for a step of about
0.36 mV and a span of 11.1 mV at the smaller end.

Trim range wider than the offset needs
--------------------------------------

With the larger OTA load and twelve units a diode, the untrimmed sigma fell to
5.4% and the largest untrimmed offset of the 30 mismatch samples to about
2.5 mV (mismatch bench, typical, quad extracted, OTA schematic, before
calibration), so the final codes lay between 24 and 39. The 11.1 mV span only
coarsened the step, which at 0.36 mV was 1.8% of gain at −40 C. The unit is
now 0.3 um by 90 um, 1/300 of a tail unit, which sets the smaller end of the
range at 8.85 mV at slow_cold and 8.71 mV at the weakest crossing (sf), above
the 8 mV floor (trim bench, schematic trim DAC). With the OTA extracted as well,
the untrimmed sigma is 7.8%, the calibrated sigma 0.59%, and the final code of
every sample lies at least 15 codes from either end (mismatch bench, typical,
30 samples, row trim_headroom, with the 60 uA second stage of "Second stage out
of saturation at fast_hot").

Quad cascode bias stalled at start-up
-------------------------------------

The gate of the D2 and D3 collector cascodes (CASG) was first taken from a stack
of HBT diodes. With self-heating on, that stack stalled at zero current during
the supply ramp. CASG now comes from two NMOS diodes (4u/0.6u over 20u/2u) at
10 uA, which start with the supply.

Supply ramp stalled the transient
---------------------------------

While the supply ramped, the bench's input current sources had no path into the
pins, their nodes flew far outside the rails and the step size collapsed. Each
bench source now has a PMOS compliance clamp to VDDA. The first clamps had their
bulk on the source node, so their junctions conducted during normal operation
and Iout read 38% low. The bulk is now on VDDA.

DC sweep held wrong solutions
-----------------------------

The gain bench first swept Iin1 with a DC sweep. From some starting points the
sweep carried a wrong solution from one step into the next, and the result
depended on the order of the points. The bench now solves a fresh operating
point at each point. In the first version of that loop the sources were set
before the circuit was reloaded, so every point ran at the default 100 uA and
the error read the same everywhere. The reload now comes first, and the bench
reports an error when a pin current is more than 10% from the value asked for.

Code substitution missed silently
---------------------------------

The gain bench writes the trim code found by its calibration run into the deck
of its held-code run. A pattern that did not match left the mid code in place
without a message. The script now checks that the substituted line is present
and stops otherwise.

A clean clone in a folder whose name held capital letters failed all three gain
runs: ngspice lowercases the netlist, the quoted d_cosim argument too, so the
calibration run could not open the logic's compiled file, the code stayed at
zero and the bench stopped (it refuses an unfinished calibration). The sign-off
tool links the file into each run folder under a name of its own for the plain
decks. ``benches/compose.py`` now does the same for the command bench: it
links the file beside the composed deck under a lowercase name and refers to
the link, and fails when the file is missing.

Floating nodes at 3.0 V
-----------------------

After calibration the reference copies in the input mirror are switched off at
their gates, so the node between each copy and its cascode (ER1 to ER3) is
touched only by devices that are off, and only leakage holds it. At 3.0 V the
static operating point of the core then failed gmin and source stepping, with
typical and with slow models, and fell back to a transient start that took
minutes or failed. Every whole-circuit bench now gives each node 10 Gohm to
ground (rshunt), and the slow_cold operating point converges in about 4 s
(1 Tohm since, see "Shunt conductance on the extracted blocks").

Transient stalled at a clock edge
---------------------------------

The whole-circuit transient at slow_cold stopped with a step of 1e-20 s at the
clock edge at 3.5 us, still in reset, naming the D1 transistors. Nothing in the
analog part moved at that edge. A larger junction conductance (gmin of 1e-11 S)
let that run through, but then the THD bench stopped at the same edge at
typical, so the failure depended on the step history and not on the corner.
Runs to 3.6 us with the step held to at most 10 ns passed at both corners,
while the same runs with the default limit of 20 ns failed. Every
whole-circuit transient then limited its step to 10 ns, with the default gmin
(5 ns since, see "Mismatch sample stalled on the extracted quad").

D2 and D3 above their Vce rating
--------------------------------

With the emitters of D2 and D3 at VSS their Vce equals the collector voltage.
Without a cascode that voltage is MA or MB plus the follower's Vgs, up to about
1.9 V at slow_cold, above the 1.6 V rating of npn13G2. NMOS cascodes (xca, xcb,
gate at CASG) now sit between each collector and its COL node, while the
channel output and the follower gate stay on COL. Vce is 0.4 to 0.9 V over the
quad bench's points and corners, and the gain bench reports the largest value
(row quad_vce_max, at most 1.6 V).

Follower cut-off at 200 uA
--------------------------

At Iin1 = 200 uA and Iin2 = Iin3 = 17 uA the sinks at MA and MB carry about
200 uA. With a fixed part of 10 uA, a copy error of 5% would take the whole
follower current, D3 would saturate and the gain would be wrong. The fixed part
of both sinks is now four 10 uA units (40 uA) beside a copy of 0.9 of the
current, so the followers run at 20 to 40 uA. The mismatch bench checks the
smaller follower current at that point in each of 30 samples (row follower_min,
at least 5 uA).

Input cascodes collapsed at low current and 125 C
-------------------------------------------------

The input diodes of the channels were cascoded from fixed gates (VCN, VCP). At
5 uA and fast_hot the diode's Vgs (0.48 V) fell below VCN less the cascode's
Vgs, so the input cascode went into triode. That gave 3.53% at (5, 5.1, 17) uA
and 331 mV between an input device and its copy (gain bench, fast_hot,
schematic, after calibration). No fixed gate fits 5 to 200 uA at both fast_hot
and slow_cold. The input devices are now plain diodes, and each copy's cascode
gate comes from a one-tenth replica of its channel, so the copy sits at its
diode's Vds. The replica runs up to 13% high at 5 uA through channel-length
modulation, and the DIBL between the copy cascode and the replica's diode
added as much, so the NMOS copy cascodes are 2 um long. The same point then
read 1.12% with 20 mV between the pair (gain bench, fast_hot, schematic).

The new replica nodes first had no wire estimate, and the slow_cold cal and
gain transients stopped at the 4.5 us clock edge with a 1e-20 s step on D1.
With 20 fF on each of them both run through. The stall depends on the step
history, so another change to the core can bring it back (see "Mismatch sample
stalled on the extracted quad").

Follower loops close to oscillation
-----------------------------------

With one 20 by 20 um MIM from each collector node to ground, the follower bench
gave 5 to 17 degrees of margin at 200 uA (typical, schematic). The follower's
own pole sits near 35 MHz, not 0.3 GHz, because node D (or C) loads MB (or MA)
through the low impedance of D4 (or D1). A 30 by 30 um MIM now bridges each
follower's gate and source, so the loop passes that pole, and the ground MIMs
grew to 30 by 30 um to keep the crossover at 200 uA below the cascode pole. The
bridging MIM joins the gate side of the probe (GA, GB): on the collector side it
would close a second path around the probe and the bench would read the
follower alone. The least margin was then 66 degrees at slow_cold on the
schematic and is 55.2 degrees with the quad and the OTA extracted (follower
bench, slow_cold, with the 60 uA second stage). The first bench compared a string in an ngspice ``if``, which ngspice
reads as a vector, so every run measured loop A twice. The loops are now
numbered.

Quad array and its followers
----------------------------

The kit draws its 10% area mismatch for every npn13G2 instance whatever its
Nx, so six Nx = 8 instances a diode gave 9.24% log-domain sigma for the quad
alone, and twelve units of Nx = 4 with the same 48 emitters give 4.50% (quad
alone, 30 seeds, typical, operating points, schematic, before calibration).
The followers, their collector cascodes and the four MIMs moved into a cell of
their own (mdiv_follow), so that the drawn quad is the matched array alone.

The first drawing left the dummies' collector, base and emitter on a floating
node of their own. The fast_hot gain points did not converge with those nodes
(make legs), so every dummy is tied to its substrate ring. The first drawing
also had no contact on the units' p+ rings, which the kit's deck counts as
ties, so most N+ areas were more than 20 um from a tied contact. Every ring is
now contacted into Metal1 strips taken to the VSS trunk. With full-width
collector plates under a 6.5 um emitter band, C and D each carried more than
300 fF of extracted wiring and the OTA loop lost about 7 degrees at fast_hot.
Narrow risers and a 3.2 um emitter band took C to MA from 206 fF to 95 fF.

Mismatch sample stalled on the extracted quad
---------------------------------------------

With the quad extracted, mismatch sample 1 stopped at the 12.5 us clock edge
with a 1e-20 s step on a D1 unit. A step limit of 5 ns or a gmin of 10 pS each
let it run through to the same result (ugain_err_cal_pct −0.021% both ways).
The mismatch benches now use gmin = 1e-11, which costs no run time, while the
other whole-circuit benches keep the default.

With the 60 uA second stage the stalls came back, each at a rising clock edge
during calibration, about 1.5 ns into the edge, naming a quad unit. The unit
named is arbitrary (other runs named a D3 unit), and ngspice's message that the
self-heating temperature limiter received a NaN is printed once, at the
operating point, so it says nothing of the stall. Runs that stopped, and the
settings that let each through (the cause and its removal are in "Clock edges
drawn point by point"):

.. list-table:: Clock-edge stalls and the settings tried (extracted quad and OTA)
   :header-rows: 1

   * - Run
     - Stopped with
     - Ran through with
     - Still stopped with
   * - thd, slow_cold
     - 10 ns, default gmin
     - gmin 10 pS; abstol 10 pA; 5 ns; gmin and abstol
     - trtol 1
   * - cal with the ksink_ratio fault, slow_cold
     - 10 ns, default gmin
     - gmin 10 pS; gmin and abstol
     -
   * - cal, ss_bcs crossing
     - 10 ns, gmin 10 pS
     - abstol 10 pA added; gmin 0.1 nS; 5 ns
     - chgtol and trtol changed
   * - mismatch sample 6, typical
     - 10 ns, gmin and abstol
     - 5 ns; trapezoidal integration
     - gmin 0.1 nS; maxord 2
   * - ratio-39 mismatch sample 10, typical
     - 10 ns, gmin and abstol
     - 5 ns; gmin 0.1 nS; trapezoidal integration
     - maxord 2

The 5 ns limit let through every run it was tried on (all of these but the
faulted cal), and every whole-circuit transient keeps a step of at most 5 ns,
gmin of 10 pS and abstol of 10 pA. It made the stall rarer and did not remove
it.

OTA offset held by the first-stage load
---------------------------------------

The untrimmed unity-gain sigma of the first cut was 10.8% (mismatch bench,
typical, schematic, before calibration), about 2.8 mV at the OTA input. The
4 um by 4 um first-stage load gave about 2 mV of it, because its threshold
mismatch reaches the input scaled by gm_load/gm_pair, about 0.64. In strong
inversion that product falls with the load's length alone, so the load is now
8 um by 8 um at the same W/L. The input pair is unchanged, to add no
capacitance at C or D. By the kit's mismatch cards the OTA now gives about
1.3 mV (load 0.8 mV, pair 1.0 mV) and the trim step is unchanged, since it is
the DAC current over the pair's gm.

Second stage slowed by a matched load
-------------------------------------

The first attempt (a 4 um by 8 um load with the second stage at the same
length and density) dropped the phase margin at Iout = 1.5 uA from 60.8 to
46 degrees (loop bench, typical, schematic). The margin follows gm of the
second stage against the three M0 gates, and the narrower load forced a lower
gm for a matched density. The load stays at W/L = 1 so that the second stage
keeps gm near 190 uS, and the second stage is four load units, so TRIMA sits
at TRIMB. With the pull-down limiter described below, the systematic offset at
Iout = 1.5 uA is −0.03 mV at typical and −0.14 mV at fast_hot (operating point,
schematic).

Current clamp lost to the second stage
--------------------------------------

During the supply ramp with CAL_EN low IOUT peaked at 0.81 mA at typical
(clamp bench, schematic, before calibration). IBIAS is up from the start in
the bench, so the clamp's threshold was present. The cause was the Miller
capacitor, which carried the rise of the M0 gate into TRIMA while the tail was
still starved by the slow PB line, so the second stage pulled the gate down
with several hundred microamps that the clamp could not outdrive. With
Iin3 = 0 the same fight ended in a 20 MHz oscillation of IOUT between about 270
and 550 uA, which went on after Iin3 returned to 17 uA.

The pull-down of the second stage is now limited near 80 uA by an NMOS on NB in
its source, so the clamp only has to overcome about 40 uA. The limiter
degenerates the second stage and took the phase margin at 1.5 uA to 56.5
degrees at typical. The nulling resistor was raised from 5.2 kohm to 80 squares
of rppd (about 21 kohm), whose left-half-plane zero restores the margin. 100
squares gave 62 degrees with a crossover of 5.5 MHz, and 130 squares lifted the
gain around 0 dB so far that the crossover jumped to 8.6 MHz at 28 degrees
(loop bench, typical, schematic).

Clamp loop rang at slow_cold
----------------------------

The current clamp closes a loop on the M0 gate node alone, through the replica
and two mirrors. With a gain of 20 from the replica's excess to the gate, that
loop rang at 20 MHz at slow_cold once Iin3 fell to zero, held IOUT between 130
and 550 uA and never let go, even with Iin1 at zero (clamp bench, slow_cold,
schematic). The gain is now 10 and the replica is 1/29 of M0, so the clamp
starts near 290 uA. At Iout = 200 uA the replica passes 7.3 uA against its 10 uA
threshold and the clamp output leaks under 7 nA into the gate at every corner
(operating point, schematic).

Upper clamp of the M0 gate
--------------------------

With Iin1 at zero the OTA drives the M0 gate to VDDA. A full-size replica of M0
biased at about 30 nA from NB now sets the highest gate voltage, and a PMOS
follower from the gate to VSS holds the gate there, so M0 restarts from just
below conduction. The follower passes less than 3 nA at Iout = 1.5 uA, so it
does not load the second stage in normal operation. The replica's gate node
charges through 30 nA and settles about 13 us after the supply ramp at
slow_cold (clamp bench, schematic). Until then the upper clamp sits higher.

.. list-table:: Clamp bench (schematic, CAL_EN low, mid code, no calibration)
   :header-rows: 1

   * - Corner
     - IOUT peak over the ramp
     - IOUT peak with Iin3 = 0
     - IOUT with Iin1 = 0
     - Recovery to 1% at 50 uA
   * - typical
     - 482 uA
     - 375 uA
     - 0.02 uA
     - 0.35 us
   * - slow_cold
     - 470 uA
     - 382 uA
     - 0.01 uA
     - 0.45 us
   * - fast_hot
     - 486 uA
     - 358 uA
     - 0.04 uA
     - 0.35 us

The bench ramps the supply with 100 uA inputs, sets Iin3 = 0 with Iin1 and
Iin2 at 200 uA from 6 to 14 us, returns to Iout = 200 uA at Iin3 = 17 uA, takes
Iin1 to zero from 22 to 30 us and steps it back to 50 uA (Iout = 50 uA). The
recovery is counted from the end of that step. The row output_clamp holds the
larger peak to 500 uA at every corner. The ramp peak comes at the end of the
ramp and leaves less than 4% of margin at fast_hot.

Drawn OTA
---------

Two DRC failures came up on the first build of the OTA layout. Risers that
landed on a tie track placed their own Via2 over the tie's via array, and the
overlapping cuts made vias of the wrong size and spacing (V2.a, V2.b). Such
risers now end on the tie's Metal2 without a via of their own. The contact
strips of xurs (0.3 um wide) were 0.072 um² of Metal1, under the 0.09 um²
minimum (M1.d), so ``Drawing.mos`` now lengthens a short finger's strips
downward.

The ota bench measures the open-loop gain of the OTA alone from C to OUT at
10 Hz. D is held at ac ground by 1 F, so the loop through M0 closes at dc only,
and M0's gate is on OUT. The bench takes the smallest gain of Iout = 1.5, 50
and 200 uA.

The first drawn OTA gave 65.3 dB at fast_hot and Iout = 1.5 uA (94.3 and
101.0 dB at typical and slow_cold), and the schematic gave the same, so the miss
was in the circuit and not in the layout. M0 is then in weak inversion and its
gate, OUT, sits 0.33 V below VDDA. The sixteen second-stage load units (2u/2u
at 2.6 uA on PB, Vdsat 0.35 V) were out of saturation there and showed 1.2 uS
each, 19 uS together, against 0.7 uS for xn2, so they set the second stage's
output resistance.

.. list-table:: Loop bench at fast_hot, first drawn OTA
   :header-rows: 1

   * - Netlist
     - pm_low_deg
     - pm_high_deg
   * - quad extracted, OTA schematic with its wire estimates
     - 56.6
     - 60.1
   * - quad and OTA extracted
     - 57.4
     - 57.4

The drawn OTA lowers the margin at 200 uA by 2.7 degrees and raises the one at
1.5 uA by 0.8 degrees. Its extracted wiring is 87 fF on OUT and 116 fF on TRIMA,
which includes the Miller capacitor's bottom plate, against estimates of 30 fF
and 10 fF.

Second stage out of saturation at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load now has a reference of its own, PL, at one eighth of the tail unit's
current density (xpl, 16u/2u at 2.5 uA from xsl on NB), so its Vdsat is 0.19 V
against 0.33 V of headroom at fast_hot and Iout = 1.5 uA (operating point,
schematic, third attempt below). Three attempts, each run with the ota bench, the loop bench at
fast_hot and the settle bench at slow_cold (``make review``'s trim settling
run), with the quad extracted:

1. The same 40 uA load on PL (256u/2u), nothing else changed: 86.3 dB at
   fast_hot, but the loop margin at Iout = 1.5 uA fell from 57.0 to 45.7
   degrees (OTA extracted), 0.7 degrees above the limit. The triode load had
   been damping the loop there. Smaller loads on PL (W/L 64 and 32, schematic
   OTA) gave 45.4 and 35.5 degrees, so the load's own capacitance is not the
   cause. The trim settling error at slow_cold fell from 0.131 to 0.088 code;
   the old load's gates coupled OUT into PB, which also biases the tail and the trim DAC, but
   that cause was not isolated by a run.
2. Compensation alone, with the OTA as a schematic in the extracted core: a
   40 um Miller MIM gave 55.2 degrees but 0.32 code of settling (a 38 um MIM
   0.19 code); 120 squares of rz gave 53.5 degrees at 1.5 uA and 46.0 at
   200 uA with Iin3 = 5 uA and the MB copy 10 uA low. Neither keeps both rows.
3. A faster second stage: 60 uA with xn2 at the first-stage load's current
   density (24u/4u, W/L 6, against 8u/8u at 10 uA), whose shorter gate puts a
   quarter of the capacitance on TRIMA, and the limiter scaled to 120 uA. With
   80 squares of rz that gave 66.1 degrees and 0.150 code; rz then set the
   trade: 50 squares 55.4 degrees and 0.033 code, 60 squares 59.2 and 0.069,
   70 squares 62.8 and 0.109 (schematic OTA). The cell keeps 60 squares.

.. list-table:: OTA open-loop gain, ota bench, extracted OTA, third attempt
   :header-rows: 1

   * - Corner
     - 1.5 uA
     - 50 uA
     - 200 uA
   * - typical
     - 96.7 dB
     - 97.7 dB
     - 93.0 dB
   * - slow_cold
     - 100.6 dB
     - 98.2 dB
     - 92.2 dB
   * - fast_hot
     - 86.0 dB
     - 92.9 dB
     - 92.0 dB

With the whole circuit, quad and OTA extracted (``signoff run
signoff/mdiv.toml``): loop margin at 1.5 uA 59.2 degrees at fast_hot (70.1
typical, 80.2 slow_cold), at 200 uA 82.4 degrees least; IOUT peak on the clamp
bench 434 uA at fast_hot, down from 496 uA; follower margin 55.2 degrees least;
supply current 1.152 mA, 25 uA more than before, 22.5 uA of it in the second
stage and its reference PL. Trim settling (``make review``): 0.092 code at slow_cold,
0.087 at slow_cold with 3.6 V and 0.060 at fast_hot. The load is drawn as 24
fingers of 16 um, which keeps the tail row 174 um wide.

The ota bench's operating point at 200 uA, slow_cold, on the extracted OTA then
failed gmin and source stepping: Newton met a NaN in the self-heating of the
bench's diodes, and ngspice's transient fallback kept D at 0 V on its 1 F
capacitor, so the point read a gain from a state that is not a DC solution.
A DC sweep from 100 uA converged at 195 and 205 uA and failed at 200 uA alone.
The bench now gives every node 1 Tohm to ground (rshunt), which converges every
point directly and moves the gain by under 0.01 dB.

The Miller capacitor's bottom plate (Metal5, with its substrate capacitance)
now sits on CZ rather than on TRIMA, the first stage's high-impedance node.
The ota bench loads D with the drawn quad's twelve units of Nx = 4, not six of
Nx = 8.

Model bench
-----------

The model and pfc benches compose several decks in one run folder, and the
first runs met these faults.

- The gain bench, a command bench, had simulated the OTA as a schematic since
  it was drawn. The tool's netlist for a command bench holds only the cells
  that the bench lists, and the bench listed the quad alone, so the schematic
  OTA that the composed deck includes stood in for the drawn one. The gain,
  model and pfc benches now list every block. The gain figures of the earlier
  runs are from an extracted quad with a schematic OTA.
- The loop deck chose its mode with a string comparison in an ngspice ``if``,
  which never held, so the run on the reference repeated the figures on the
  pins (1.45 MHz and 86.3 degrees both). The modes are now numbered.
- Vectors made after the first operating point vanish with their plot, so the
  loop over the codes at K lost its code after one pass. Loop variables are
  made before the first analysis.
- A measure at the stop time of a transient fails. The calibration deck reads
  the code 50 ns earlier.
- ``echo`` prints six digits, which left the model bench's difference at
  exactly zero. Iout is printed with ``print``, which keeps ten.
- The first comparator ramp, 40 decisions over 44 us, stopped at 42 us with a
  time step too small at VDDA. The ramp now spans −50 to 50 nA, the range in
  which the comparator bench already holds every decision, over 25 decisions.

Logic bench and datasheet runs
------------------------------

- The logic bench first took a case as beyond the trim range when its best
  residual was above half an LSB. With the comparator threshold at +3 mV that
  moved about ten cases inside the range at each LSB size out of the count.
  A case is now beyond the range only when its wanted code lies outside 0 to
  63.
- In Icarus a conditional operator between two strings gives an empty string
  and then a load error, so the bench builds its case names with ``if``.
- The datasheet's sweep of the 64 trim codes stopped at code 49 at typical: the
  operating point failed gmin stepping, source stepping and the transient start
  with the default gmin. The deck uses gmin 10 pS and abstol 10 pA, as the
  whole-circuit harness does. Codes 48 and 50 read the same to six digits with
  either setting.
- The calibration trace first wrote CAL_DONE as a flat 1, because the deck's
  ``let done`` hid the node vector ``done``. The trace is written before the
  measures.

Crossings
---------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow (``make crossings``, which uses the corners of
``benches/extra.toml``), with the quad and the OTA extracted, the 60 uA second
stage, and the other blocks as schematics. Every row of these benches holds at
every crossing. The follower loop keeps less than its designed 60 degrees at
every crossing but ff_wcs (52.1 degrees least, at ss_bcs), as it does at the
three corners. At ss_bcs the cal bench, with the 5 ns step, gmin and abstol
of the sign-off benches, stopped at the 6.0 us clock edge with the clock-edge
stall described above. The same deck ran through with a 10 ns step (with gmin
and abstol) and with a 5 ns step and gmin alone, both giving 0.54%; that figure
stands in the table, from those runs.

.. list-table:: Crossing runs (extracted quad and OTA, after calibration for cal)
   :header-rows: 1

   * - Crossing
     - trim span_mv
     - loop pm_low / pm_high
     - follower pm_min
     - cmp wrong
     - cal done, iout_err
   * - slow_cold at 3.6 V
     - 8.89
     - 80.2 / 90.0
     - 55.1
     - 0
     - 1, 0.60%
   * - fast_hot at 3.0 V
     - 9.27
     - 59.0 / 82.4
     - 56.8
     - 0
     - 1, 0.02%
   * - ss, bcs passives, 3.0 V, −40 C
     - 8.85
     - 67.9 / 85.7
     - 52.1
     - 0
     - 1, 0.54% (see above)
   * - ff, wcs passives, 3.6 V, 125 C
     - 9.32
     - 70.1 / 86.9
     - 59.8
     - 0
     - 1, 0.07%
   * - sf, typical passives
     - 8.71
     - 69.4 / 86.4
     - 55.8
     - 0
     - 1, 0.32%
   * - fs, typical passives
     - 9.00
     - 70.7 / 87.0
     - 55.7
     - 0
     - 1, 0.36%

Review runs
-----------

``make review`` runs the cases of the design review that no sign-off bench
makes. The zero-input cases are covered by the clamp bench and its row
output_clamp, and the copy ratios of every mismatch sample are printed by the
mismatch bench.

.. list-table:: Review runs (extracted quad and OTA)
   :header-rows: 1

   * - Run
     - Corner
     - Result
   * - trim settling, code 100000 to 110000 and to 010000, Iout read 480 ns
       after the step, error in codes of the final step
     - slow_cold
     - 0.092 code (0.131 before the second stage of "Second stage out of
       saturation at fast_hot")
   * - same
     - fast_hot
     - 0.060 code
   * - same
     - slow_cold at 3.6 V
     - 0.087 code
   * - output step, Iin1 150 to 200 uA and back at Iin2 = Iin3 = 17 uA
     - fast_hot
     - overshoot under 0.03%, 1% settling in 585 ns up and 488 ns down
   * - 30 mismatch samples, calibrated at the reference, then held at
       (200, 5.1, 17) uA
     - typical
     - 29 of 30 samples: gain error −2.42% to +2.55%, sigma 1.23% (0.56% at
       100 uA in the same samples), within the 4% limit in each. Sample 13
       stopped at the 3.5 us clock edge, still in reset, with the clock-edge
       stall (5 ns step, gmin and abstol); it has no figure

Clock edges drawn point by point
--------------------------------

Every stall that outlived the 5 ns step was at −40 C and at a clock edge. At
each edge the first step of about 1.2 to 1.6 ns that crosses the logic
threshold and the clock gate's switching point fails to converge and is cut by
eight; the stall is that routine failure going one step further. The kit's
npn13G2 is VBIC with self-heating, and once a Newton iterate is NaN, ngspice's
VBIC code reads it back on every retry (its temperature limiter resets a NaN
only the first time), so the step collapses whatever the settings. With
self-heating off, as a diagnosis only, the ss_bcs run completes.

A likely mechanism was that the thermal node swings by up to the limiter's
100 K an iteration within the failed step and reaches absolute zero from
233 K. It was tested and rejected. In a diagnosis copy of the kit's HBT card
with every thermal capacitance raised a thousandfold, so that the thermal node
moves by well under a kelvin in a nanosecond step, the cal deck at ss_bcs with
the pulse clock stopped at the same instant as with the kit's card (11.5021 us,
6.25e-21 s step, naming the same quad unit). Which term goes NaN inside the
self-heating equations was not found; that needs an instrumented ngspice, which
was not built.

The trigger is removed instead: every bench clock is a PWL with a point every
0.5 ns through each 5 ns edge, repeated each period with ``r=``, so that
ngspice sets a breakpoint at each point and no step jumps across the switching
points. The waveform is the same as the pulse's to 2e-13 V. The runs that had
stopped, each run again after the change:

.. list-table:: Runs that stopped at a clock edge, with the pulse clock and the PWL clock
   :header-rows: 1

   * - Run
     - Pulse clock
     - PWL clock
   * - cal bench at ss_bcs, mirror and trim DAC schematics
     - stopped at 11.5021 us (with the reference copies at 720 um²; at
       6.00186 us before)
     - through, Iout 0.539% from Iref (``make stalls``)
   * - Iin1 a 100 kHz sine from 0 to 200 uA, Iin2/Iin3 = 0.45 at Iin3 =
       100 uA, after calibration, slow_cold (benches/sine_zero.sp)
     - stopped at 11.5 us
     - through to 24 us, CAL_DONE high (``make stalls``)
   * - 30 mismatch samples at slow_cold (samples 19 and 26 had stopped)
     - 28 of 30
     - 30 of 30 through, sigma after calibration 0.665% (mirror and trim DAC
       schematics, reference copies at 720 um²)
   * - cal bench at typical
     - 0.34256%, 101 s
     - 0.34257%, 113 s

Input mirrors drawn
-------------------

The first drawing of the mirror let the shared spine channel start inside
channel 3's lanes, so two Metal4 spines overlapped and failed the wide-metal
spacing check; the shared channel now starts after the last channel lane. The
reference copies were first drawn over two rows that they shared with the
cascodes and bias, and the extra tracks put the middle of the 21.25 um PMOS
fingers more than 20 um from an n+ tie (12 LU.a errors in the kit's deck);
each reference group now has a row of its own. A net that was both drain and
gate of one device took two track heights, which cost 10 um of height.

The reference copies have four fingers of 21.25 um instead of five of 17 um,
because two equal units a device need an even finger count and units of one
42.5 um finger would leave the middle of a finger more than 20 um from the
row's ties. Total W and L are unchanged, and the kit's mismatch depends on W·L
only. Extracted, X1 to X3 carry 101 to 111 fF against the 40 fF estimate, Z1 to
Z3 about 77 fF, and IREF and ZR 340 and 493 fF. The mirror alone moves its
channel ratio by at most 0.081% from 5 to 200 uA against its value at 50 uA at
typical, 0.116% at slow_cold and 0.312% at fast_hot (row mirror_ratio,
``signoff sim signoff/mdiv_core.toml mirror``, extracted).

Trim DAC drawn
--------------

The PCells' own thick-oxide and well shapes left narrow gaps between the rows
of the unit array (66 TGO.e and 66 NW.b errors), so one well and one
thick-oxide region now cover the whole array. The well ties inside the
thick oxide needed 0.62 um of well around them (NW.e1). The kit's deck also
checks that every P+ area lies within 20 um of an n-well tie (LU.a), which
``layout/kit_rules.py`` does not measure, and the middle rows were too far from
the ties above and below the array (28 errors): a tie now crosses the middle,
with rows 15 and 16 parted by 4 um and each column's gate plate split in two.
The first LVS shorted the 14 steering gate nets to VDDA, because the shifter
strips' VDDA tie lines and the steering gate tracks shared Metal3 heights in
the spine channel; the lines from the steering side now cross on Metal5.

The DAC alone, with TRIMA and TRIMB held at the first-stage load's gate
voltage, steps by 21.5, 25.1 and 18.4 nA at typical, slow_cold and fast_hot,
its largest step error is 0.0057 LSB (fast_hot), no step falls, and the
centring cell adds 0.500 to 0.501 LSB (trim_dac bench, extracted, no
mismatch).

Followers and comparator drawn
------------------------------

The comparator's first drawing made 5 of 12 wrong decisions extracted at
typical, against none on the schematic. Its pair nets were unbalanced: P2
carried 5 fF more than P1, X2 3.4 fF more than X1 and O2 1.6 fF more than O1,
from the track order, outer tracks beside the tie stack and LCLK running next
to X1 and P1. The pair tracks now run in mirrored order and equal length, a
bulk track shields them from the devices, and xs0 has its drain on S, so the
LCLK track sits between O1 and O2. The pairs now carry 25.7 and 28.4 fF (P),
24.5 and 24.7 fF (X) and 45.8 and 46.0 fF (O), and the comparator alone makes
no wrong decision at any corner, still none with 25 nA at K, and holds down to
12 nA at typical (cmp bench on mdiv_core, extracted). The first LVS left KREF
open at R_K, because the second head of the bent resistor had been placed from
a probe drawn with another strip spacing; the script now reads both heads from
the PCell. R_K is now written as the PCell draws it, rppd 0.5 um by 39.74 um
with seven bends, 323 um of body as before.

The follower block alone keeps a phase margin of 55.6, 55.5 and 56.0 degrees
at typical, slow_cold and fast_hot with the quad extracted and 0.5 pF on C and
D (follow_loop bench on mdiv_core). The loss from the designed 60 degrees comes
from the quad's extracted wiring on C and D, not from the follower's layout:
all schematic 67.3 degrees, extracted follower with the schematic quad 68.1,
schematic follower with the extracted quad 54.9 (typical, by hand runs of that
deck).

Held-code points from a nodeset
-------------------------------

Every operating point of the held-code benches failed direct Newton iteration
and went through dynamic gmin stepping, about 4.5 s a point for the whole
circuit. The gain, model and follower benches now solve their own circuit
once with its sources as written (every input at 100 uA and the held code for
the gain and model points), write its node voltages as a nodeset
(``own_nodeset`` in ``benches/simulate.sh``, ``benches/nodeset.py``), and
start each point from it. No gain point then needs gmin stepping, and a point
takes about a third of the time. The follower bench's two cores with their
injection sources still step gmin at 12 of their 16 operating points. Over 68 of the gain bench's points at typical (mirror and trim DAC
extracted) the two ways agree to the printed 1e-5% of the signed error, and
Iout to every printed digit; the run without the nodeset then timed out at the
bench's 20 minutes on a loaded machine, with the nodeset it took 8.4 minutes.

Shunt conductance on the extracted blocks
-----------------------------------------

The 10 Gohm that every whole-circuit bench put from each node to ground
(rshunt) reaches every node of the netlist, the devices' own inner nodes
included. The extracted mirror has a device for every finger, so the leakage
into a channel's diode node grew with the finger count: the mirror alone read
a channel-ratio change of 0.167% at 5 uA at typical with 10 Gohm and 0.082%
with 1 Tohm, which is also what it reads with no shunt at all (mirror bench,
extracted). Without any shunt, every slow_cold point of the mirror bench
converged only through ngspice's transient fallback. Every bench now uses
1 Tohm, which leaks 1 pA a volt a node.

Model without the quad's series term
------------------------------------

The first comparison of the model with the transistors over the gain bench's
points missed the project's 0.5% at slow_cold: 0.675% at (5, 60, 200) uA, with
the transistors 0.52% below the model there and 0.55% above it at
(200, 5.1, 17) uA (model bench of a clean-clone CI run, all six blocks
extracted; typical 0.456%, fast_hot 0.210%). The signs and sizes follow the
quad's series term R_s·(Iin1 − Iin3)·(1 − Iin2/Iin3), −136.5 uA and +128 uA
times about 0.78 ohm at −40 C, which the model had left out because its channel
tables cannot hold it. The model now carries the term, with R_s fitted at each
corner from two block points where it is large and of opposite sign.

CI time with every block extracted
----------------------------------

With the quad and the OTA extracted, a clean-clone CI run took 29.2 minutes on
8 cores and about 177 CPU-minutes. With all six analog blocks extracted it took
39.2 minutes and 261 CPU-minutes (user and system time of ``.ci/run``) on an
otherwise idle machine, of which the sign-off run of the whole circuit took
35.5 minutes; that run stopped at the model_points row (see "Model without the
quad's series term"). A green run took 280 CPU-minutes and 62 minutes while
another CI run and the datasheet runs shared the machine. The extracted
netlists hold a device for every finger and every dummy: about 830 device
instances against some 390 in the schematics (the mirror 325 against 80, the
trim DAC 210 against 136, the OTA 159 against 48), and a profile of a
whole-circuit transient puts 77% of its time in loading the devices. Three
changes were made against it first, each recorded above: the held-code and
follower points start from their own nodeset, the mismatch run was shortened
from 26 to 20 us with its figures unchanged (2 samples, the calibrated error
and follower currents to every printed digit, the untrimmed error within
0.03%), and the channel_cascode fault is judged on the mirror alone instead of
three PFC runs. None of them brought the run near the aim of 30 minutes and
150 CPU-minutes.

The fourth change met it. ``make netlists`` takes Magic's extraction of each
block (``signoff extract`` on signoff/mdiv_core.toml, which names no netlist of
its own) and layout/reduce.py joins the fingers of each transistor into one
instance with m equal to their count, averaging their diffusion areas so that
the sums hold, and drops the devices whose terminals are all on one net. The
whole circuit's configuration names the result as its extracted netlist, and
the sign-off tool matches it to each schematic before it is simulated. The six
blocks go from 840 device instances to 293 (the quad keeps its 48 units, see
below). The wiring capacitances are unchanged. The function bench at typical
took 1.6 CPU-minutes instead of 3.8, with every printed error within 0.0002%
of the unreduced run (0.33552% against 0.33541% at its worst point).

The joined transistor is exact without mismatch, since m multiplies a device
of the same geometry, but not under it. The kit scales its MOS threshold and
mobility mismatch by m·W·L, so those keep the spread of the whole area, while
its 3 nm W and L spread is drawn once for the joined transistor instead of once
a finger, which is the larger spread and the one the kit gives a multi-finger
transistor drawn as one device. The npn13G2 units are left apart because the
kit draws their 10% area mismatch once an instance, not scaled by m, so a
joined diode of 12 units would spread 3.5 times too far. On the reduced
netlists the 30 samples at typical read a sigma after calibration of 0.64%
(0.62% on the unreduced ones), an untrimmed sigma of 9.40% (7.70%), a least
follower current of 11.9 uA (13.1 uA) and a least code margin of 7 (11). The
random draws differ between the two netlists, so single samples do not
compare. The blocks' own rows in signoff/mdiv_core.toml keep Magic's netlist
as extracted, so each block is still judged on its fingers.

With the four-quadrant variant's configuration added, a clean-clone run of
the whole CI took 26.9 minutes and 146 CPU-minutes (8 cores, empty HOME,
signoff/mdiv4q.toml about 13 minutes of it), with all three configurations at
SIGNOFF PASS. The clean-clone run of the reduced netlists before the variant
took 14.1 minutes and 88.7 CPU-minutes (user and system time of ``.ci/run``, 8 cores, empty HOME),
with both configurations at SIGNOFF PASS. Summed run time of each bench, in
minutes, from the clean-clone runs (the first and last file of each run
folder; in the last column, each run's deck and log, which leave out the
queue):

.. list-table:: Bench run time in CI, summed over corners and samples
   :header-rows: 1

   * - Bench
     - Quad and OTA extracted
     - All six extracted
     - All six, reduced
   * - mismatch (30 samples)
     - 57
     - 85
     - 28.4
   * - model
     - 17
     - 34
     - 9.9
   * - follower
     - 12
     - 28
     - 5.4
   * - thd
     - 12
     - 22
     - 6.9
   * - gain
     - 26
     - 21
     - 6.0
   * - pfc
     - 11
     - 14
     - 4.4
   * - function
     - not recorded
     - 13
     - 4.2
   * - clamp, loop, cal, supply, trim, cmp, logic, flow
     - not recorded
     - 33
     - 11.6
   * - blocks alone (signoff/mdiv_core.toml)
     - not recorded
     - not recorded
     - 4.3
   * - channel_cascode fault
     - 11
     - seconds, on the mirror alone
     - seconds

Mismatch away from typical
--------------------------

``make mismatch_corners`` runs the mismatch bench's 30 fixed-seed samples at
slow_cold and fast_hot. Its runs so far, failures and cut-short runs too:

.. list-table:: Mismatch bench away from typical, after calibration at 100 uA
   :header-rows: 1

   * - Netlist
     - Corner
     - Samples
     - Sigma after calibration
     - Range
     - Untrimmed sigma
   * - before this landing: quad and OTA extracted, reference copies at
       360 um², pulse clock (outside CI)
     - slow_cold
     - 28 of 30 (19 and 26 stopped at a clock edge)
     - 0.83%
     - worst −2.15% (sample 21)
     - not recorded
   * - same
     - fast_hot
     - 30 of 30
     - 0.63%
     - worst −1.60% (sample 21)
     - not recorded
   * - quad and OTA extracted, copies at 720 um², PWL clock, 26 us run
     - slow_cold
     - 30 of 30
     - 0.665%
     - −1.22% to +1.28%
     - 8.95%
   * - all six extracted, 20 us run, 10 Gohm shunt
     - slow_cold
     - 30 of 30
     - 0.798%
     - −1.58% to +1.96%
     - 8.90%
   * - same
     - fast_hot
     - 17 of 30 finished, the run was stopped for CPU time
     - 0.627% over the 17
     - −1.03% to +1.05%
     - 5.89% over the 17
   * - all six extracted and reduced, 1 Tohm shunt
     - slow_cold
     - 30 of 30
     - 0.840%
     - −2.02% to +1.51%
     - 10.6%
   * - same
     - fast_hot
     - 30 of 30
     - 0.586%
     - −1.39% to +1.00%
     - 8.40%

Sample 21, the worst at every corner before, reads −0.78% at slow_cold with
the 720 um² copies (its K-sink copy ratio 0.9961 against 0.9945 before). The
runs with the 10 Gohm shunt predate "Shunt conductance on the extracted
blocks"; at 100 uA its leakage, a few nA at most by the mirror's figures,
is under 0.01% of the currents (an estimate, not a run), and a full run of both
corners with 1 Tohm is still to be made. The runs of the whole circuit with the
followers and the comparator extracted draw other samples than the runs
before, because ngspice draws each device's mismatch in netlist order.

On the reduced netlists (``make mismatch_corners``, 14.4 minutes and 65
CPU-minutes with five runs at a time) every sample calibrates at both corners.
The least follower current is 11.7 uA at slow_cold and 10.9 uA at fast_hot.
The final codes spread wider at fast_hot (sigma 10.3 codes against 7.8 at
slow_cold and 8.9 at typical), and sample 6, the one with the largest
untrimmed error, ends at code 61 there, two codes from the end of the range.
The trim_headroom row (at least 4 codes) is held at typical only, where the
same sample ends at code 56, so the run reports it as missed at fast_hot and
the make target stops with that row. Its calibrated error at fast_hot is still
inside the range above. See the design review, row 62.

Pin and sigma levels misstated
------------------------------

The README's and the datasheet's pin tables gave IIN1, IIN2 and IIN3 as about
0.9 to 1.5 V, a level that no run had measured. Each pin is the gate-source
voltage of its channel's 40/2 um input NMOS diode behind the pin switch
(``cells/mdiv_mirror.spice``), so it sits lower at low current. A run of the
whole circuit outside the project's benches, not kept and with its netlists not
recorded, held the calibrated code over the gain points with IOUT at 0 V and at
VDDA − 0.8 V, and read the pins at 0.62 to 1.08 V at typical, 0.48 V at 5 uA at
fast_hot and 1.15 V at 200 uA with slow transistors at 3.0 V and 125 C. No
bench records the pins; the tables now give the level as one NMOS diode's
gate-source voltage at the pin current.

The README gave the unity-gain sigma after calibration, 0.64%, without its input
level, 100 uA. A second run outside the benches, also not kept, calibrated 30
fixed-seed samples at typical from a supply ramp with the logic on transistors,
held each code and swept Iin1 = Iin2 = Iin3: the sigma after calibration read
2.20% at 5 uA, 1.24% at 12.6 uA, 0.53% at 31.6 uA, 0.55% at 79.5 uA, 0.65% at
100 uA and 0.95% at 200 uA, with the worst samples at 5 uA at +7.8% and −4.3%.
The calibration trims at the 50 uA reference through the same input mirrors, so
their threshold mismatch is removed at that level only; in one sample channel 1
passed 5.6% too little at 5 uA and 1.4% at 200 uA. The README row now names
100 uA and the datasheet says that the sigma grows toward 5 uA. The circuit is
unchanged; design review row 61 holds the low-current spread, not fixed.

Four-quadrant variant
---------------------

The variant's rectifier and steering were designed on their schematics around
the reduced extracted core. The failures met on the way, each with its cause
and fix:

.. list-table:: Design failures of the variant
   :header-rows: 1

   * - Block
     - Failure
     - Cause and fix
   * - rectifier
     - 1.2% magnitude error at +200 uA, fast_hot
     - Fixed cascode gates could not cover 5 to 200 uA and a mirror device left
       saturation. The cascode gates now come from replicas at 1/80, as in the
       core's mirror.
   * - rectifier
     - 15 nA lost at 5 uA, fast_hot (0.3%)
     - Impact ionisation in the NMOS copy's cascode at 2.7 V. A second cascode
       with its gate about 0.6 V under VDDA takes part of the voltage.
   * - rectifier
     - loop gain 7 dB at −200 uA, fast_hot
     - The amplifier's input device entered triode where the gap between the
       follower gates is smallest (0.46 V). The pair's wells went on VDDA, and
       the NMOS follower was widened to 200 um so that GN stays 0.4 V under
       VDDA at slow_cold.
   * - rectifier
     - 36° of margin at 5 uA, slow_cold, and too little gain at 125 C
     - The 200 kohm zero resistor was high-resistance poly, which falls about
       2300 ppm/K. It is p+ poly now, with the compensation rebalanced (58°).
   * - rectifier
     - 0.95 uA lost at the crossing, fast_hot
     - More proportional gain, 5 nA of standby in the followers and 3 pF
       between their gates bring it to 0.75 uA.
   * - rectifier
     - sign late by 2 to 3 uA, then at twice its threshold, then a 10 ns glitch
     - The comparator's node swung rail to rail on tiny currents, its
       threshold devices were twice too large, and the hysteresis switch's
       gate edge coupled onto its input. Followers now hold the inverter's
       input at its threshold, the threshold devices were halved, the switch
       moved under its source, and the rect_sign_edges row counts the edges.
   * - rectifier
     - OUT lagged after each zero crossing
     - The idle half's mirror nodes discharged toward the rails. A 20 nA
       standby runs through both mirrors and is taken off again at OUT.
   * - rectifier
     - operating points stopped in a false state (GP over GN)
     - Nodesets, the DC sweep run down from +200 uA, and a start-up path that
       lifts GN while the pin sits far under VX; without it the pair takes
       about a millisecond to open after a supply ramp.
   * - steering
     - no fixed drain level for the sink fits 1.5 to 434 uA
     - Vgs at 1.5 uA, fast_hot (0.33 V), is under Vdsat at 434 uA, slow_cold.
       The level follows the gate down through a follower run about 200 times
       under the pair's current density.
   * - steering
     - copy 0.4% high at 1.5 uA
     - Comparing the copy's drain with the input's left a 3.7 mV systematic
       offset. Both amplifiers now compare with the tracking level and drive
       equal cascodes, so the offsets cancel.
   * - steering
     - 0.25% lost at 1.5 uA, fast_hot, and 434 uA not reached at 1.2 V
     - Impact ionisation at 2.6 V across the copy's cascode, and the cascode
       out of saturation. An upper cascode from a diode stack near 2.4 V takes
       the voltage, and the cascodes are 400u/2u.
   * - steering
     - the sink overshot by 90% after 2 us when P rose
     - Its gates (about 12 pF) charged from zero at 1.5 uA. The sink idles at
       1.25 uA while P is 0, with the copy's current dumped into the bias stack.
   * - steering
     - 450 uA spikes at IOUT when P changes
     - Gate charge of the switches. Break-before-make with weak drivers brings
       them to 73 to 93 uA for a few ns (about 0.3 pC), the crossing_burst row.
   * - whole variant
     - 5 to 7% at the 5 uA points with 3 us holds
     - After a sign step the rectifier's pin left VX and took about 3 us to
       return. The function bench changes one sign at a time with 0.5 us edges
       and holds 4 us at 100 uA and 6 us at 5 uA.
   * - model
     - the crossing's lost charge read as zero
     - The old half's mirror still puts out 0.1 to 0.2 uA for a few us after a
       crossing. The turn-on is now taken after the output's lowest point, and
       the input is the source's own current, not the pin's.

The whole-variant runs in CI take about 57 CPU-minutes (rectifier benches 1.5,
steering, function4q, crossing and supply4q about 30 with the sink fault,
line4q and model4q about 25 with the sign fault). The 30-sample mismatch run of
the variant runs outside CI as ``make mismatch4q``. Its run on this revision
(30 samples at typical, 74 CPU-minutes, 12.9 minutes with six runs at a time,
every sample calibrated) read a unity-gain sigma after calibration of 0.72%
(+,+), 0.72% (+,−), 0.70% (−,−) and 0.74% (−,+), against 1.2%, and a sign
asymmetry sigma of 0.267% for x and 0.164% for y, against 0.3%. The x figure
holds the rectifier's inverting mirror (0.18% alone) and the PMOS output
mirror's error between its two inputs; it is the closest of the variant's
rows to its limit.
