Layout
======

The core of cusp-mdiv is drawn by klayout.db scripts in ``layout/`` from the
kit's PCells: the diode quad (``mdiv_quad``), the OTA with its output devices
(``mdiv_ota``), the input mirrors (``mdiv_mirror``), the quad followers
(``mdiv_follow``), the comparator (``mdiv_cmp``) and the trim DAC
(``mdiv_trim``). Every analog block is drawn. The GDS is
built by ``make layout`` into ``build/gds`` and is not kept in the repository.

Floorplan of the analog part
----------------------------

Every analog block is drawn as a cell of its own. The cells are not yet
assembled into one analog top, so the wiring between them stays a schematic
(``cells/mdiv_analog.spice``) with wire estimates taken from the distances
below. The plan is a column on the quad's vertical axis with the mirrors on one
side and the comparator and trim DAC on the other, so that no clocked or
switched net runs beside C, D, MA or MB.

::

                 +-----------+-------------------+-----------+
                 |           |  OTA output group |   cmp     |
                 |           |  (M0, M0s, M0o)   |  (K, R_K) |
                 |  mirror   |                   +-----------+
                 |           |       OTA         |   trim    |
                 |  ch1 ch2  |  input zone       |  DAC and  |
                 |  ch3 ref  +---port edge-------+  shifters |
                 |           |      quad         |           |
                 |           +-------------------+           |
                 |           |     follow        |           |
                 +-----------+-------------------+-----------+
                 pins IIN1..3,  axis of symmetry    logic pins
                 IREF, IBIAS                        TN, CENN, CALN, CLKN

.. list-table:: Blocks and their places, x along the quad's rows, y along its axis
   :header-rows: 1

   * - Block
     - Place
     - Port edge
     - Matched groups
   * - mdiv_quad
     - centre, port edge up against the OTA
     - top, facing the OTA
     - as below
   * - mdiv_ota
     - above the quad, output group at the far end, 169 um from its port edge
     - bottom, facing the quad
     - as below
   * - mdiv_follow
     - below the quad, centred on the axis
     - top, facing the quad (MA, MB, K2, K3); COL2, COL3 and CASG on its left
       edge towards the mirrors
     - follower A and its cascode on the left, follower B and its cascode on
       the right, mirror images about the axis; the four MIMs in one row, alike,
       A's pair left and B's pair right
   * - mdiv_mirror
     - left of the quad and the OTA
     - right, facing the quad and the OTA (C, COL2, COL3, MA, K, KBIAS, PB,
       VCP, CASG, CALH, CALHB); pins IIN1 to IIN3, IREF and IBIAS on the left
     - per channel the NMOS input device, its copy and the rough sink (xm11,
       xm12, xm13) in one common-centroid row with dummies, and the PMOS diode
       and copy (xq11, xq12) in another; the three channels drawn alike and
       side by side in the same orientation, so that their ratio errors track;
       the uncalibrated reference copies as two common-centroid groups with
       dummies, NMOS (xmr, xmk, xmv) and PMOS (xqr, xqr1 to xqr3)
   * - mdiv_cmp
     - right of the OTA's output group, beside M0o's K cascode
     - left, facing the OTA (K, KBIAS, PB); LCLK and CMP on the right
     - input pair xm1, xm2 and loads xml1, xml2 in common centroid; the
       StrongARM's pairs xs1/xs2, xs3/xs4, xs5/xs6 and its reset devices
       mirror-symmetric about the latch's axis; R_K and the KREF follower xmf
       with its replica xmx, xmy on one side, alike
   * - mdiv_trim
     - right of the OTA's input zone, below the comparator
     - left, facing the OTA's input zone (PB, TRIMA, TRIMB); TN0 to TN5, CENN,
       CALN and CLKN on the right towards the logic; CALH, CALHB and LCLK on top
     - the 63 binary units and the centring unit in one common-centroid array
       with a ring of dummies, each bit's units spread over the array; the
       steering pairs in one row beside it; the seven level shifters and the
       CAL and latch-clock drivers apart, at the logic edge

The mirror carries the pin currents, about 2·|I| a channel, so VDDA and VSS
enter it on trunks at least 5 um wide, and the emitter return of D2 and D3
keeps its own 5 um trunk on the quad's axis. VDDA and VSS of the blocks meet in
a star at the core's pins, and the quad's return joins only there. Every part
of every N+ area of a new block lies within 20 um of a substrate tie (LU.b),
with ptap strips along both long sides of each NMOS row, and every P+ area
within 20 um of an n-well tie (LU.a). The NMOS switches whose drains are the
pins IIN1 to IIN3 lie in a row of their own between two ptap strips. The pins
are on-chip nets from the controller's current sources, not pads, so no
closed guard ring is drawn around them; a pad that drives them belongs to the
chip's own ring. Wide supply metal is kept clear of its neighbours by the kit's
wide-metal spacing rules: 0.22 um on Metal1 wider than 0.3 um and 0.24 um on
Metal2 to Metal5 wider than 0.39 um over any run, 0.6 um where width and run
pass 10 um, and 5 um on TopMetal2 wider than 5 um over 50 um. The kit's deck
checks every tier, and ``layout/kit_rules.py`` measures LU.b and the two wide
tiers on every drawn cell.

C and D carry stack current, so a wire's resistance between the OTA's gate and
a diode adds to that stack. The mirror's C wire and the OTA's C wire meet on
the quad's C trunk at its port edge, so the OTA senses C where the current
enters the quad. D carries Iout from M0 to the quad and the OTA's gate taps it
at the OTA's port edge, so the 40 um between the two port edges is drawn on
TopMetal1 10 um wide (about 0.07 ohm, 11 uV or 0.04% of gain at 200 uA against
the 50 uA of calibration). The sinks at MA and MB land on the quad's own
trunks. CALH and CALHB run from the trim DAC below the follower to the mirror,
with VSS on both sides, not across the OTA beside G or K, and IOUT leaves M0o
straight for a pin at the top edge, away from G, D and K.

.. list-table:: Wire estimates between the drawn blocks (``cells/mdiv_analog.spice``)
   :header-rows: 1

   * - Net
     - Route
     - Length
     - Estimate
   * - C
     - mirror's port edge across to the quad's trunk and the OTA's pair
     - 200 um
     - 25 fF
   * - D
     - quad's port edge to the OTA's port edge, TopMetal1 10 um wide
     - 40 um
     - 5 fF and 0.07 ohm
   * - TRIMA, TRIMB
     - trim DAC's port edge to the OTA's input zone, side by side
     - 80 um
     - 10 fF each
   * - MA, MB, K2, K3
     - follower's port edge round the quad to its port edge
     - 300 um
     - 40 fF each
   * - COL2, COL3
     - mirror's port edge to the follower's left edge
     - 150 um
     - 20 fF each
   * - K
     - mirror's Iref sink across the OTA's top to the comparator
     - 350 um
     - 45 fF
   * - G, CALH, CALHB
     - inside the OTA, and the trim DAC to the mirror's switches
     - as before
     - 40, 60 and 60 fF

The estimates take 0.12 fF/um for a minimum-width Metal2 or Metal3 wire over
the substrate with its fringe, rounded up.

Diode quad
----------

Each diode is twelve npn13G2 units of Nx = 4 (48 emitters), so the kit's 10%
area mismatch of an instance is averaged over twelve draws. The 48 units stand
in eight rows of six, one diode to a row, in the row order D1, D3, D4, D2, D2,
D4, D3, D1. Every diode therefore has its centroid at the centre of the array,
a linear gradient in either direction moves the four diodes alike, and each
stack holds one outer and one inner pair of rows, which leaves a quarter of the
quadratic term that the order D1, D2, D3, D4 would. A ring of 32 dummy units
(one row above, one below, one column at each end) gives the outer units the
same surroundings as the inner ones. A dummy's collector, base and emitter are
tied to the substrate.

.. list-table:: Quad array
   :header-rows: 1

   * - Item
     - Value
   * - unit
     - npn13G2, Nx = 4, 12.25 um by 7.11 um
   * - pitch
     - 12.25 um in x (units abut), 12.7 um in y (a 5.6 um channel between rows)
   * - array with dummies, trunks and port edge
     - 98 um by 134 um
   * - diode rows (bottom to top)
     - dummy, D1, D3, D4, D2, D2, D4, D3, D1, dummy

Every unit connects through its own pins. The emitter strip of a unit is tied
by Via2 and Via3 to an emitter band on Metal3 and Metal4 that runs along the
row (3.2 um high). The collector pin rises on a 1.55 um Metal2 riser into a band
in the channel above the row, and the base pin falls into a band in the channel
below. Those bands are Metal2, Metal3 and Metal4 in parallel, 2.4 um high. The
dummy rows carry a VSS band where a diode row would have its outer band, so the
collector bands of D1 see the same neighbours as those of D4 (C and D each carry
311 fF of extracted wiring). The bands of a row are tapped by TopMetal1 trunks
that run vertically over the array. Each net has two trunks, 3.5 um wide,
placed mirror-symmetric about the array's axis, and the emitter return of D2
and D3 (VSS, up to 400 uA) is one 5 um trunk on the axis itself. The trunks end
at the port edge below the array, where each carries its port label. Both
trunks of a net are joined again by the wire of the level above.

Every unit's p+ ring is contacted along its top and bottom into Metal1 strips
that run the length of each row and are taken up to the VSS trunk, so every
N+ area of the array lies within a few um of a tied substrate contact (LU.b).

.. list-table:: Trunk order over the array, left to right
   :header-rows: 1

   * - Position
     - Nets
   * - left half
     - K2, C, MA, MB, D, K3
   * - axis
     - VSS
   * - right half
     - K3, D, MB, MA, C, K2

Leg resistance and heat
~~~~~~~~~~~~~~~~~~~~~~~

Extraction is capacitance only and ngspice couples no heat, so the wiring
resistance of each diode leg and each diode's temperature rise from M0 are
estimated from the drawn geometry by ``layout/legs.py``, which reads the
drawing script's constants. A unit's path counts its vias (9 ohm each on Via1
to Via4 and 2.2 ohm on TopVia1), the Metal2 riser, the band from the unit to
each trunk tap (Metal2 to Metal4 at 0.088 ohm/sq in parallel) and the
TopMetal1 trunk (0.018 ohm/sq) to the port edge. The twelve units of a diode are
in parallel. The temperature rise is that of a 2 mW point source (M0, M0s and
M0o at Iout = 200 uA and 3.6 V with IOUT at 0 V) on a silicon half space
(148 W/m/K) 50 um beyond the array's top edge on its axis, averaged over each
diode's units.

.. list-table:: Estimated legs (``python3 layout/legs.py``)
   :header-rows: 1

   * - Diode
     - Collector side
     - Emitter side
     - Temperature rise
   * - D1 (C to MA)
     - 0.111 ohm
     - 0.063 ohm
     - 20.2 mK
   * - D2 (K2 to VSS)
     - 0.137 ohm
     - 0.082 ohm
     - 17.7 mK
   * - D3 (K3 to VSS)
     - 0.132 ohm
     - 0.081 ohm
     - 18.9 mK
   * - D4 (D to MB)
     - 0.110 ohm
     - 0.063 ohm
     - 18.1 mK

The collector side of D2 and D3 only moves their Vce. The two stacks differ by
about 1 mK, about 0.015% of gain. The trunks are fed from the port edge, so the
upper rows of D1 and D4 see more trunk than the lower ones, and the table's
parallel combination does not capture every asymmetry between D1 and D4.
``make legs`` puts these resistors and temperature rises into the quad netlist,
reruns the gain points at the mid code and prints the largest change of the
gain error against the plain quad.

OTA
---

The OTA cell holds the two-stage amplifier, its clamps, the output group and
the MB sink. It is laid out as three zones along one axis, with the port edge
for C and D at the end nearest the quad and the output group at the far end:

.. list-table:: OTA zones, from the quad's side
   :header-rows: 1

   * - Zone
     - Contents
   * - input
     - input pair xpc, xpd in common centroid (ABBA fingers) with a dummy finger
       at each end in their own n-well on TS; first-stage load xnl1, xnl2 in
       common centroid with dummies; tail units and the tail reference in one
       row; the trim DAC's load nodes TRIMA and TRIMB leave from this zone
   * - second stage
     - xn2 with its limiter xn2l, the load xp2 with its reference xpl and its
       sink xsl, the Miller capacitor (36 um MIM), the 60 um rppd nulling
       resistor, the PB decoupling MIM and the two clamps
   * - output
     - M0, M0s, M0o and their cascodes, the upper-clamp replica xur, the IOUT
       and K steering switches and the MB sink

The input pair's well is tied to TS, so the pair sits in an n-well apart from
the VDDA well of the tail. C and D are routed as a pair on the same metal with
the same length to the port edge, and no clock or logic net runs beside them.
The output zone dissipates up to about 2 mW. It is kept at least 50 um from
the quad's nearest unit and on the quad's vertical axis in the analog top, so
that its heat reaches both stacks alike (see the leg table above).

Drawn OTA
~~~~~~~~~

``layout/mdiv_ota.py`` draws the cell as nine rows of kit PCells stacked away
from the port edge. The port edge is the cell's bottom edge and faces the quad.

.. image:: mdiv_ota.png
   :width: 50%

.. list-table:: OTA rows, from the port edge
   :header-rows: 1

   * - Row
     - Devices
     - Bulk
   * - pair
     - xpc and xpd as 10u/2u units of two fingers in the order C, D, D, C, with
       a 5u/2u dummy at each end
     - own n-well on TS
   * - load
     - xnl1 and xnl2 as 4u/8u single-finger units in the order xnl2, xnl1,
       xnl1, xnl2, with a dummy at each end
     - substrate
   * - tail
     - four tail units, xpb, four tail units, then the load's reference xpl
       (16u/2u) beside the load xp2 (384u/2u, 24 fingers of 16 um), xcp, xcz
       and xco
     - VDDA well
   * - second stage
     - xn2 and xn2l
     - substrate
   * - clamp
     - xsl, xcs, xcy, xcm and the rppd xrz laid along the row
     - substrate
   * - capacitors
     - xcpb (20 um) and xcc (36 um)
     - none
   * - output
     - xms, xm0, xmo, xuc, xur2 and xur
     - VDDA well, shared with the next row
   * - cascode
     - xmsc, xm0c, xmoc, xmok and the four IOUT and K switches
     - VDDA well
   * - MB sink
     - xns1, xns2, xnf1 to xnf4 as one 16u/2u device of four fingers, and xurs
     - substrate

Every transistor is placed with its fingers joined by ``Drawing.mos``. Each
row has one Metal3 track per net below it (sources, capacitor plates and
resistor ends) and one above it (drains and gates), reached by Metal2 risers.
The outermost track on each side lies over a tie strip, a ptap1 in the
substrate and an own n+ strip in an n-well, so every NMOS lies within 15 um of
a substrate tie (LU.b asks 20 um). A net that joins more than one track runs on a vertical
Metal4 spine in a channel along the left edge, with the two supplies 3 um wide.
Nets whose spines do not overlap in height share a lane of the channel.
Every port is the bottom end of its spine, labelled on Metal4 at the port
edge. C and D run on neighbouring spines of equal width.

The dummies have every terminal on their bulk, so LVS drops them. xnf1 to
xnf4 are drawn as one device, which LVS matches after merging the schematic's
parallel units. The Miller capacitor's bottom plate (Metal5) is on CZ and its
top plate on TRIMA, so the plate's substrate capacitance stays off the first
stage's high-impedance node.

.. list-table:: Drawn OTA
   :header-rows: 1

   * - Item
     - Value
   * - size
     - 173.9 um by 286.8 um
   * - area (sign-off figure mdiv_ota.area_um2)
     - 49,891 um²
   * - output group to the port edge
     - 169 um
Quad followers
--------------

``layout/mdiv_follow.py`` draws the two followers, their collector cascodes and
the four compensation capacitors as one row of transistors above one row of
MIMs. The cell sits below the quad, and its top edge is the port edge.

.. image:: mdiv_follow.png
   :width: 50%

Side A lies left of the quad's axis and side B is its mirror image on the
right. Each transistor stands over its own capacitor, in the order xfa, xca,
xcb, xfb above xcfa, xcca, xccb, xcfb. The gate pins of side A face left and
those of side B face right, so the two sides match in every wire as well as in
their devices. The four MIMs are alike and are tapped in the same way: the
bottom plate by a Metal5 tab, the top plate by TopMetal1 over a Metal5 island
beside it, each stacked down to Metal2.

Drains and gates leave the row upwards to Metal3 tracks, sources downwards to
one Metal3 track, and the capacitor plates to Metal3 tracks just above the MIMs.
MA, K2, K3 and MB rise on Metal4 spines from the source track over their own
device to the port edge. COL2, COL3, GA, GB and VSS run on Metal4 spines in a
channel at the left edge, where FA, FB and CASG end on their tracks. A ptap strip
lies along each side of the transistor row. The strips carry Metal1 only, so
that the Metal2 risers cross them, and are taken to the VSS spine in the left
channel. One thick-oxide region covers the row.

.. list-table:: Drawn followers
   :header-rows: 1

   * - Item
     - Value
   * - size
     - 139.6 um by 61.9 um
   * - area (sign-off figure mdiv_follow.area_um2)
     - 8,643 um²
   * - transistors
     - nmosHV 20u/0.6u as four fingers of 5 um, 33 um apart
   * - capacitors
     - cap_cmim 30 um by 30 um, 33 um pitch

Comparator
----------

``layout/mdiv_cmp.py`` draws the comparator as nine rows of kit PCells stacked
from R_K upwards, each row centred on the latch's axis. Its port edge is the
left edge, which faces the OTA.

.. image:: mdiv_cmp.png
   :width: 40%

.. list-table:: Comparator rows, from the bottom
   :header-rows: 1

   * - Row
     - Devices
     - Bulk
   * - R_K
     - xrk, bent into eight strips along the row, both heads at its right end
     - none
   * - bias
     - xmc, xmt, xmb and xms
     - substrate
   * - follower
     - xmy, then the replica xmx beside xmf, alike and in the same orientation
     - substrate
   * - pair
     - xm1 and xm2 as 2u/1u halves in the order xm1, xm2, xm2, xm1
     - substrate
   * - load
     - xml1 and xml2 as 1u/2u halves in the same order, between xmpd and xmpg
     - own n-well
   * - latch
     - xs3, xs1, xs0, xs2, xs4
     - substrate
   * - latch reset
     - xs9, xs7, xs5, xs6, xs8, xs10
     - n-well, shared with the next row
   * - logic
     - xip1, xqp1, xqp2, xbp2, xbp1, xip2
     - n-well
   * - logic
     - xin1, xqn1, xqn2, xd1, xd2, xbn2, xbn1, xin2
     - substrate

The devices right of the axis are the mirror images of those on its left,
with their gate pins facing right, so the StrongARM's pairs, its reset
devices, the buffers and the two halves of the SR latch are mirror-symmetric.
xs0 stands on the axis. It is drawn with its drain on S below the row, so that
the LCLK track lies between the tracks of O1 and O2 and couples to both alike.

Every row has Metal3 tracks below and above it, reached by Metal2 risers, and
a tie strip outermost on each side. The nets of the preamp and the bias run on
Metal4 spines in a channel at the left edge, where K, KBIAS and PB are labelled.
The latch's nets run on spines in a channel at the right edge, with LCLK, CMP
and VDDL. No clocked net therefore runs beside K or R_K. VDDA and VSS have a
spine in each channel, joined by every tie track. In the rows that carry a
differential pair the tracks are placed in mirrored order from the devices
outwards, a track of the row's bulk net lies next to the devices as the tie does
on the far side, and both tracks of a pair run the same length. Extracted,
P1 and P2 carry 25.7 fF and 28.4 fF of wiring, X1 and X2 24.5 fF and 24.7 fF,
and O1 and O2 45.8 fF and 46.0 fF.

R_K is the rppd PCell with w = 0.5 um, l = 39.74 um and b = 7. The model's
length of such a resistor is 8 l + 7 (2 weff/κ + ps), 323.0 um, so it keeps
the resistance of the straight 323 um device. The schematic gives the PCell's
l and b, which is what the extraction reports. The halves of xm1, xm2, xml1 and
xml2 are parallel devices, which LVS merges against the schematic's single
devices.

.. list-table:: Drawn comparator
   :header-rows: 1

   * - Item
     - Value
   * - size
     - 79.9 um by 191.6 um
   * - area (sign-off figure mdiv_cmp.area_um2)
     - 15,319 um²
   * - R_K
     - eight strips of 39.74 um at 0.68 um pitch, 41.6 um by 5.7 um with its heads

Input mirrors
-------------

``layout/mdiv_mirror.py`` draws the three input channels, the reference
channel, the bias and the cascode replicas as eight rows of kit PCells, wired
in the manner of the OTA: a Metal3 track per net above and below each row,
Metal2 risers from the devices and vertical Metal4 spines for nets that join
more than one track. The port edge is the right edge. The pins IIN1 to IIN3,
IREF and IBIAS are Metal3 tracks carried to the left edge.

.. image:: mdiv_mirror.png
   :width: 50%

The four channel rows hold the three channels as columns 80 um apart, each
channel a translated copy of the first, so their ratio errors track. A
channel's own nets (X, Y, B, Z, F, VN, VP, H and R with the channel's number)
have their spines in lanes at the right side of its column, and in the channel
rows the three channels share the height of each such track. The nets that
leave a channel (the pin, the output, MA, CALH, CALHB and VCP) have tracks of
their own across the row. The spines of the other shared nets stand in a
channel between the rows and the supply trunks.

.. list-table:: Mirror rows, from the bottom
   :header-rows: 1

   * - Row
     - Devices
     - Bulk
   * - reference cascodes and NMOS bias
     - xcr, xck, xcv, xgk1, xgk2, then xb0, xbpb, xbn1, xbn2, xfa1 to xfa4 as one
       16u/2u device of four fingers, xbvn, xbcg and xbcq
     - substrate
   * - NMOS reference copies
     - xmr, xmk and xmv as 42.5u/8.5u units of two fingers in the order
       xmr, xmk, xmv, xmv, xmk, xmr, with a dummy unit at each end
     - substrate
   * - channel inputs
     - per channel xs11, xs12, xd1, xc12, xr11, xr15 and xr16
     - substrate
   * - NMOS channel group
     - per channel xm11, xm12 (20u/2u) and xm13 (18u/2u) as units of two fingers
       in the order xm11, xm12, xm13, xm13, xm12, xm11, with a 10u/2u dummy at
       each end; channels 2 and 3 have a dummy of xm13's size in its place
     - substrate
   * - PMOS channel group
     - per channel xq11 and xq12 as 50u/1u units of five fingers in the order
       xq11, xq12, xq12, xq11, with a 10u/1u dummy at each end
     - VDDA well
   * - channel outputs
     - per channel xp12, xr12, xr13 and xr14
     - VDDA well
   * - PMOS reference copies
     - xqr, xqr1, xqr2 and xqr3 as 42.5u/8.5u units of two fingers in the order
       xqr, xqr1, xqr2, xqr3, xqr3, xqr2, xqr1, xqr, with a dummy unit at each end
     - VDDA well
   * - reference cascodes and PMOS bias
     - xpr, xpr1 to xpr3, xoff, then xbp0, xbp1, xbvp, xbp2, xbp3 and xbks
     - VDDA well

Every device of a matched group is split into two equal units placed
mirror-symmetric about the middle of its row, so a linear gradient along the
row moves the devices of the group alike. The reference copies have four
fingers of 21.25 um in the schematic, since two units a device need an even
finger count. Units of one 42.5 um finger would leave the middle of a finger
more than 20 um from the row's ties. Total W and L are those of the design. The
dummies have every terminal on their bulk, so LVS drops them.

Each row lies between two 2 um tie strips under its bulk tracks, a ptap1 along
the NMOS rows and an own n+ strip along the PMOS rows, so every NMOS lies within
20 um of a substrate tie (LU.b). The bias and cascode devices have rows of
their own, because their tracks beside a reference group would push the
middle of its 21.25 um fingers beyond that distance. VDDA and VSS enter on
6 um Metal4 trunks along the right edge, labelled at the bottom, and the tie
tracks of every row run to them.

.. list-table:: Drawn mirrors
   :header-rows: 1

   * - Item
     - Value
   * - size
     - 276.4 um by 281.2 um
   * - area (sign-off figure mdiv_mirror.area_um2)
     - 77,724 um²
   * - channel column pitch
     - 80 um
   * - supply trunks
     - 6 um, Metal4, full height
   * - tie strips
     - 2 um, both sides of every row

Trim DAC
--------

``layout/mdiv_trim.py`` draws the DAC as a unit array with the steering row
above it, a channel of Metal4 spines to its right and a column of level
shifters at the logic edge. PB, TRIMA and TRIMB leave on Metal3 at the left
edge, which faces the OTA's input zone. TN0 to TN5, CENN, CALN and CLKN enter
on Metal3 at the right edge, and CALH, CALHB and LCLK leave on Metal4 at the
top. VDDA, VSS and VDDL are the bottom ends of their Metal4 spines.

.. image:: mdiv_trim.png
   :width: 60%

The DAC holds 64 units, the 63 of bits 0 to 5 and the centring unit, each an
sg13_hv_pmos of 0.3 um by 90 um. They stand in two columns of 32 rows with
the 90 um channel along the row. Every bit takes its units in pairs that are
point-symmetric about the centre of the array, so each bit's centroid is the
array's centre. The pairs are dealt out by the ruler sequence, which puts bit
5 on a checkerboard and spreads every lower bit evenly over the height of both
columns. Bit 0 and the centring unit form the pair nearest the centre, one on
each side of it.

.. list-table:: Unit order, row 0 at the bottom (c is the centring unit)
   :header-rows: 1

   * - Column
     - Rows 0 to 31
   * - left
     - 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 0 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 1
   * - right
     - 1 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 c 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5

A dummy row lies above and below the array, and each row ends in a dummy of
l = 1 um that shares the unit's outer diffusion. A full-length end column was
not drawn, because a 90 um channel sees its surroundings only within about a
micrometre of its ends. Every dummy has all its terminals on VDDA, so LVS
drops them. The units of each half column share one poly plate, which is
contacted to PB next to an n+ well tie that crosses the array between rows 15
and 16. With the ties below and above the array, no p+ area is more than 20 um
from a tie (LU.a). The outer sources are joined by Metal1 bars, which meet the
Metal1 sheets over the dummy rows and form a VDDA ring.

Each drain is a Metal1 stub into a Metal2 bus in the channel between the
columns, with one set of buses for each column. The buses rise to Metal3
tracks under the steering row, which holds the 14 steering devices as pairs in
bit order, with the centring pair at the end. TRIMA and TRIMB run to the port
edge on neighbouring tracks. The gate tracks cross the channel on Metal5 and
drop onto their spines.

Each level shifter is a strip of its own, with the pull-ups in a VDDA well
over an n+ tie, the pull-downs over a ptap strip and the kit's
``sg13g2_inv_1``, read from the kit's GDS, on VDDL with its ground rail on the
same tie. The strips are stacked from bit 0 at the bottom to CENN, CALN and
CLKN, and the CAL and latch-clock drivers form the top strip. The VDDL wells
are at least 1.8 um from every VDDA well.

.. list-table:: Drawn trim DAC
   :header-rows: 1

   * - Item
     - Value
   * - size
     - 275.3 um by 116.3 um
   * - area (sign-off figure mdiv_trim.area_um2)
     - 32,013 um²
   * - unit array with dummies, ties and well
     - 202.5 um by 77.4 um
   * - row pitch
     - 2 um, with 6 um between rows 15 and 16 for the tie
   * - channel between the columns
     - 14 buses at 1 um pitch
   * - shifter strip pitch
     - 11.1 um

Netlists for simulation
-----------------------

Magic's extraction gives an instance for every finger and dummy, 840 devices
for the six blocks. ``make netlists`` writes it with ``signoff extract`` on
signoff/mdiv_core.toml and reduces it with ``layout/reduce.py`` for the whole
circuit's runs: the fingers of a transistor (same model, gate, bulk, W and L,
drain and source in either order) become one instance with m equal to their
count and their diffusion areas averaged, and devices with every terminal on
one net are dropped. That leaves 293 devices and every wiring capacitance.
npn13G2 units are never joined, because the kit draws their area mismatch once
an instance. The sign-off tool matches each reduced netlist to its schematic
before it simulates it (``extracted`` in signoff/mdiv.toml). The blocks' own
rows in signoff/mdiv_core.toml run on Magic's netlist as extracted.

.. list-table:: Device instances before and after the reduction
   :header-rows: 1

   * - Block
     - Extracted
     - Shorted dummies dropped
     - Simulated
   * - mdiv_mirror
     - 325
     - 28
     - 77
   * - mdiv_quad
     - 80
     - 32
     - 48
   * - mdiv_follow
     - 20
     - 0
     - 8
   * - mdiv_ota
     - 163
     - 4
     - 39
   * - mdiv_cmp
     - 44
     - 0
     - 40
   * - mdiv_trim
     - 210
     - 72
     - 81
