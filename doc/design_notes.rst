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
first-stage pair was sized for gm1 of about 70 uS. The margins at typical are now
60.9 degrees at 1.5 uA and 83.5 degrees at 200 uA (loop bench, schematic).

Bias line coupling in the OTA
-----------------------------

The OTA's PMOS bias line (PB) is shared by the tail, the second stage and the
trim units. Without decoupling, signal on PB disturbed the loop response. A
20 um by 20 um MIM from PB to VDDA decouples the line.

Lower clamp with body effect
----------------------------

The first lower clamp of the M0 gate sensed M0's current with a device whose
threshold moved with its source voltage, so its level was not set by a current.
It was replaced by a 1/50 replica of M0 (xcp) at a 10 uA threshold, mirrored 20
times into the OTA output, which limits M0 to about 500 uA.

Trim step five times too large
------------------------------

A trim unit of 1/48 of a tail unit gave an input-referred step of about 1.5 mV,
about 6% of gain, far coarser than the 1% that cal_accuracy allows. The unit is
now a 0.3 um by 72 um PMOS, 1/240 of a tail unit (about 10.5 nA), for a step of
about 0.3 mV at typical. The trim span is still above 11 mV at each end at every
corner (trim bench, schematic).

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

Floating nodes at 3.0 V
-----------------------

After calibration the reference copies in the input mirror are switched off at
their gates, so the node between each copy and its cascode (ER1 to ER3) is
touched only by devices that are off, and only leakage holds it. At 3.0 V the
static operating point of the core then failed gmin and source stepping, with
typical and with slow models, and fell back to a transient start that took
minutes or failed. Every whole-circuit bench now gives each node 10 Gohm to
ground (rshunt), and the slow_cold operating point converges in about 4 s.

Transient stalled at a clock edge
---------------------------------

The whole-circuit transient at slow_cold stopped with a step of 1e-20 s at the
clock edge at 3.5 us, still in reset, naming the D1 transistors. Nothing in the
analog part moved at that edge. A larger junction conductance (gmin of 1e-11 S)
let that run through, but then the THD bench stopped at the same edge at
typical, so the failure depended on the step history and not on the corner.
Runs to 3.6 us with the step held to at most 10 ns passed at both corners,
while the same runs with the default limit of 20 ns failed. Every
whole-circuit transient now limits its step to 10 ns, with the default gmin.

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

.. list-table:: OTA open-loop gain, ota bench, extracted OTA
   :header-rows: 1

   * - Corner
     - 1.5 uA
     - 50 uA
     - 200 uA
   * - typical
     - 94.3 dB
     - 98.1 dB
     - 93.2 dB
   * - slow_cold
     - 101.0 dB
     - 98.8 dB
     - 92.3 dB
   * - fast_hot
     - 65.3 dB
     - 89.6 dB
     - 91.6 dB

The schematic gives the same 65.3 dB at fast_hot and 1.5 uA, so the miss is in
the circuit and not in the layout. M0 is then in weak inversion and its gate,
OUT, sits 0.33 V below VDDA. The sixteen second-stage load units (2u/2u at
2.6 uA) are out of saturation there and show 1.2 uS each, 19 uS together,
against 0.7 uS for xn2, so they set the second stage's output resistance. The
row ota_gain stays open until the second stage gets more headroom at the top of
its swing.

.. list-table:: Loop bench at fast_hot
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
and 10 fF. The trim bench at typical, quad and OTA extracted, gives
span_mv = 11.09 (span_low_mv = 11.46).
