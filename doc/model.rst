Real-number model
=================

The model describes the analog part of cusp-mdiv by its equations in
SystemVerilog (``model/mdiv_analog.sv``) and runs the calibration logic
``rtl/mdiv_cal.sv``, unchanged, around it (``model/mdiv_model.sv``). It runs in
Icarus Verilog 13, which carries real-valued ports (``input real``) as they are,
so the currents pass between the blocks as reals in amperes and no other
construct was needed. The model serves the runs that are too long for the
transistors: the PFC line half-cycle and the logic bench.

Equations
---------

With the inputs on the pins (CAL low), the output follows

.. math::

   I_{out} = \frac{I_{in1} r_1(I_{in1}) \cdot I_{in2} r_2(I_{in2})}{I_{in3} r_3(I_{in3})}
             \exp\frac{V_{os} - V_{trim} + R_s (I_{in1} - I_{in3})(1 - I_{in2}/I_{in3})}{n_f V_T}

where :math:`r_1` to :math:`r_3` are the channels' ratio errors against their
value at 100 uA, interpolated linearly in :math:`\ln I` between six currents
(1, 5, 20, 50, 100 and 200 uA) and held beyond them, :math:`V_T = kT/q` at the corner's
temperature, and :math:`V_{trim}` is the sum of the weights of the set code bits
plus the centring cell's weight while CEN is high. :math:`R_s` is the quad's
effective series resistance (emitter and wiring resistance and self-heating
together): with a drop :math:`R_s I` on each diode, the two stacks differ by
:math:`R_s (I_1 + I_2 - I_3 - I_4)`, which with :math:`I_4 \approx I_1 I_2 / I_3`
is the term above. It is zero wherever Iin2 = Iin3 or Iin1 = Iin3, so the
channel tables, which are taken there, hold none of it.

While CAL is high the inputs are on the 50 uA reference and IOUT carries no
current. The output copy then drives the comparison node K against the Iref
sink:

.. math::

   I_K = I_{ref} \left( \rho_{ref} \exp\frac{V_{os} - V_{trim}}{n_f V_T} - \rho_{sink} \right)

and on each falling clock edge the comparator sets CMP to
:math:`R_K I_K > V_{cmp}`. The logic reads CMP on the next rising edge, as in the
circuit.

The output loop acts on :math:`\ln I_{out}`. Its open-loop gain is taken as
:math:`L(s) = \omega_u / (s (1 + s/p_2))` with :math:`p_2` and :math:`\omega_u`
set so that the crossover and the phase margin equal those of the loop run. One
pair holds on the pins, the other on the reference. The loop is stepped every
``STEP_NS``, 1 ns in the model bench and 20 ns, about a fifth of the loop's
time constant, over the line half-cycle.

Parameters
----------

The model takes no value typed into a file. The command bench writes every
parameter into ``mdiv.params`` in its run folder from block runs at the corner
it is given, through the sign-off tool's header and netlists, so the quad and
the OTA are the extracted ones. ``benches/model_params.py`` turns the runs'
logs into the file.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Meaning
     - Run
   * - ``trim_v_0`` to ``trim_v_5``
     - input-referred weight of each code bit
     - ``benches/model_blocks.sp``: V(D) − V(C) with the loop closed at 100 uA,
       codes 0 and 2^b
   * - ``centre_v``
     - weight of the centring cell
     - same, code 32 with CEN low and high
   * - ``nf``, ``vos_v``
     - slope and untrimmed offset
     - same, least squares of ln(Iout/ideal) against the trim voltage over
       codes 0, 1, 2, 4, 8, 16, 32 and 63
   * - ``series_ohm``
     - :math:`R_s`, the quad's effective series resistance
     - same, code 32 at (5, 60, 200) and (200, 30, 100) uA, where the term is
       −136.5 and +70 uA times :math:`R_s`: least squares through zero on the
       gain left after the channel ratios and the gain at 100 uA are divided out
   * - ``table_a_*``, ``ratio1_*`` to ``ratio3_*``
     - channel ratio errors at 1, 5, 20, 50, 100 and 200 uA
     - same, code 32: Iin1 alone, Iin2 alone, then Iin2 and Iin3 together,
       the others at 100 uA
   * - ``loop_fc_hz``, ``loop_pm_deg``, ``loop_fc_cal_hz``,
       ``loop_pm_cal_deg``
     - loop crossover and phase margin on the pins and on the reference
     - ``benches/model_loop.sp``: Tian probe at the M0 gate, 100 uA inputs
   * - ``rk_ohm``, ``cmp_offset_v``
     - comparison resistor and the comparator's threshold in V(K) − V(KREF)
     - ``benches/model_cmp.sp``: the comparator alone, ±1 uA at K, then a
       ramp from −50 to 50 nA over 25 decisions
   * - ``ref_ratio``, ``sink_ratio``
     - the reference path's gain and the K sink's copy ratio
     - ``benches/model_compare.sp``: V(K) − V(KREF) at DC on the reference,
       centring cell off, at the codes around the decision
   * - ``temp_c``
     - temperature
     - the corner

The comparison at K is taken around the decision because one code is 1.1 to
1.8% of gain. A model that landed one code away from the transistors would miss
the 1% agreement, and the comparator's threshold and the K sink's copy error
each move a decision by a fraction of a code. In the model bench the codes are
the transistors' final code and its two neighbours. In the PFC bench, which has
no transistor calibration, they are the code that the trim run predicts and its
two neighbours.

Left out of the model: the output clamp (Iin3 must stay positive, else the
model stops with an error), the supplies, noise and mismatch. The sweeps of
Iin1 and of Iin2 move Iout with them, so the output path's dependence on current
is counted in :math:`r_1` and :math:`r_2`.

Agreement with the transistors
------------------------------

The ``model`` bench calibrates the transistors from a supply ramp with every
input at 100 uA (``benches/model_cal.sp``, reset released at 4 us) and reads
Iout from 16.5 to 17 us, then runs the model through the same sequence
(``benches/model_tb.sv``). It then holds the transistors' final code over the
gain bench's points from Iin1 = 5 uA up, on the transistors
(``benches/model_points.sp``) and on the model (``benches/model_points_tb.sv``),
and prints the largest difference of Iout (``benches/model_points.py``, project
row model_points, at most 0.5%). Figures from the model bench of a clean-clone
CI run of this revision, all six analog blocks extracted, after calibration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, transistors and model
     - Iout at 100 uA, transistors
     - Iout at 100 uA, model
     - Difference
     - Largest difference over the gain points
     - Where
     - R_s
   * - typical
     - 32
     - 100.280 uA
     - 100.278 uA
     - 0.002%
     - 0.193%
     - (5, 5.1, 17) uA
     - 0.65 ohm
   * - slow_cold
     - 32
     - 100.475 uA
     - 100.459 uA
     - 0.016%
     - 0.210%
     - (5, 5.1, 17) uA
     - 0.82 ohm
   * - fast_hot
     - 32
     - 99.983 uA
     - 99.984 uA
     - 0.002%
     - 0.159%
     - (5, 5, 10) uA
     - 0.27 ohm

The comparison over the gain points reaches the channel tables between their
currents and the series term, which is what the PFC half-cycle leans on. It
does not reach a decision near a code boundary: at the three corners the
untrimmed offset is small and both searches end at the mid code, so neither
row shows a decision within a fraction of a code of its threshold. Those
decisions are covered by the logic bench, which sweeps the untrimmed offset
across the trim range. It does not reach Iin1 below 5 uA either, where the
gain bench reports the 1 uA end apart, nor mismatch.

PFC line half-cycle
-------------------

The ``pfc`` bench calibrates the model and then drives Iin1 with the rectified
line, 200 uA · \|sin(2π · 50 Hz · t)\|, for 10 ms, with Iin2 at 60 uA and Iin3 at
100 uA, and samples every microsecond (``benches/pfc_tb.sv``).
``benches/pfc_post.py`` prints the largest \|Iout/ideal − 1\| where Iin1 is at
least 5 uA, and the THD of the line current that Iout programs, that is the
half-cycle unfolded to a full line period, harmonics 2 to 50 against the
fundamental. Figures from the pfc bench of a clean-clone CI run of this
revision, model with the corner's parameters from the six extracted blocks,
after calibration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Largest error, Iin1 ≥ 5 uA
     - THD of the line current
   * - typical
     - 32
     - 0.32%
     - 0.015%
   * - slow_cold
     - 32
     - 0.56%
     - 0.034%
   * - fast_hot
     - 32
     - 0.28%
     - 0.010%

The planted fault ``channel_cascode`` puts channel 1's NMOS cascode gate on the
fixed cascode level VCN instead of its replica level VN1. The copy then leaves
saturation at high current. With the mirror a schematic the model's ratio at
200 uA fell by 8.4% at slow_cold and the PFC error reached 7.6 to 9.0% over the
three corners. The fault is now drawn into the mirror's layout as well as its
netlist and is judged on the mirror alone, where the channel ratio moves by
7.9 to 9.5% over the three corners against the 0.5% of the mirror_ratio row
(``signoff sim signoff/mdiv_core.toml mirror`` on the faulted drawing), a run
of seconds instead of three PFC runs.

Logic bench
-----------

The ``logic`` bench runs the calibration logic around the model in Icarus and
checks itself. It writes its own parameter files with round values (nf of 1.02,
binary trim weights, ratios of 1, a 2 MHz loop at 70 degrees, R_K of 164 kohm)
as test stimuli, because it tests the logic over offsets, LSB sizes and
sequences rather than at a corner. Each case runs its own copy of the model
with a 10 ns loop step, and is judged 12 us after the last reset release:
CAL_DONE high, and \|Iout/ideal − 1\| at the pins within half an LSB plus an
eighth.

.. list-table::
   :header-rows: 1

   * - Cases
     - Count
     - Check
   * - untrimmed offset from +0.99 to −65.01 LSB in 0.24 LSB steps, LSB of
       0.27 mV at 27 C and 0.36 mV at −40 C, comparator threshold 0 and ±3 mV
     - 1656
     - final code within one of the ideal code; an offset beyond the range
       must end at code 0 or 63 and is reported apart
   * - reset pulse of 2 us or 100 ns after each of the rising edges 1 to 10
       after release
     - 20
     - code 32 while reset is low and until the first decision, then a
       complete calibration
   * - CAL_EN low
     - 3
     - code 32, the K current at zero, IOUT the pins' product at the mid code
       from 1 us on, CAL_DONE on the third rising edge
   * - clock stopped for 5 us after each of the rising edges 0 to 10, held
       high and held low
     - 22
     - code held, CAL_DONE low unless already high, IOUT at zero while the
       inputs are on the reference, then a complete calibration

The sign-off run gives failures = 0 in 1701 cases, with 59 offsets beyond the
range reported and a largest in-range residual of 0.531 LSB, above half an LSB
only by the ±3 mV threshold. The planted fault ``search_length`` leaves the
search one decision early, so the LSB is never decided. The bench then counts
770 failures in 765 cases, while the reset test still reads no unknown output.

Four-quadrant variant
---------------------

The model of mdiv4q (``model/mdiv4q_model.sv``) places two rectifier models
(``model/mdiv_rect.sv``) and the steering model (``model/mdiv_steer.sv``)
around the unchanged ``mdiv_model``. The rectifiers feed Iin1 and Iin2, and Iz
goes straight to Iin3. Ix, Iy and Iout are signed, positive into the input pins
and out of IOUT.

Each rectifier gives the core the magnitude of its input through the half that
carries the sign:

.. math::

   I_{out} = |I| \, r_\pm(|I|)

where :math:`r_+` and :math:`r_-` are the output's ratio to the input for a
current into and out of the pin, interpolated as the core's channel tables are.
Both halves are outside the calibration, so their ratios enter the gain as
they are. After each zero crossing both followers are off, the pin takes the
input on its capacitance and the amplifier's output travels across the gap
between the follower gates. The model holds the output at zero until

.. math::

   \int_{t_0}^{t} \int_{t_0}^{t'} |I| \, dt'' \, dt' \geq K_\pm = \frac{C_{pin} V_{gap}}{\omega_u}

so that on a ramp of slope :math:`s` the input current lost at the turn-on is
:math:`(6 K_\pm s^2)^{1/3}`. The sign S rises when the input falls below
:math:`I_{on}` and falls when it rises above :math:`I_{off}`. The steering sets
P = SX xor SY while CAL_DONE is high and P = 0 otherwise, and gives

.. math::

   I_{OUT} = \begin{cases} I_{M0o} \, r_{source}(I_{M0o}) & P = 0 \\
                           -I_{M0o} \, r_{sink}(I_{M0o}) & P = 1 \end{cases}

The core's parameters come from its own block runs, as above, around the
transistors' final code in the agreement bench and around the predicted code
in the line bench. ``benches/model4q.sh`` then runs the rectifier and the
steering alone on their schematics at the same corner, and
``benches/model4q_params.py`` writes ``mdiv_rect.params`` and
``mdiv_steer.params`` from them. Both rectifiers take the same parameters.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Meaning
     - Run
   * - ``positive_*``, ``negative_*``
     - :math:`r_+` and :math:`r_-` at 1, 5, 20, 50, 100 and 200 uA
       (``table_a_*``)
     - ``benches/model4q_rect.sp``: the rectifier at DC, OUT into a copy of a
       core channel's pin switch and input diode
   * - ``cross_positive_as2``, ``cross_negative_as2``
     - :math:`K_+` and :math:`K_-`
     - same, the line's own slope through zero (62.8 nA/us, ±3 uA) from a
       source with 5 pF: the double integral of the source current from the
       crossing to the moment the output, past its least value, is back at
       half the input
   * - ``sign_on_a``, ``sign_off_a``
     - :math:`I_{on}` and :math:`I_{off}`
     - same ramp, the first rise and the last fall of S
   * - ``source_*``, ``sink_*``
     - :math:`r_{source}` and :math:`r_{sink}` at the same six currents
     - ``benches/model4q_steer.sp``: the steering at DC with IOUT held at
       1.5 V, as in the variant's harness, P = 0 and P = 1

The least value is taken because the old half's mirror still decays for some
microseconds after the crossing and would otherwise be read as the new half.

Left out of the variant's model: the charge that the pin stores during a
crossing, which the conveyor loop gives back to the output once the new half
conducts, and that decay of the old half, both below 0.5 uA and within about
10 us of a crossing; the delays of the sign comparator, the down-shifters and
the steering switches; any chatter of S at its trip (the parameter run prints
the count of its edges as ``sign_edges``); IOUT's voltage, which is held at
1.5 V; and, as for the core, noise and mismatch.

The ``line4q`` bench calibrates the model and drives Ix with
200 uA · sin(2π · 50 Hz · t) for one line period from a rising zero crossing,
with Iy at 60 uA and Iz at 100 uA, sampling every microsecond
(``benches/line4q_tb.sv``). ``benches/line4q_post.py`` prints the largest
\|Iout/ideal − 1\| of the signed Iout where \|Ix\| is at least 5 uA, the THD of
the line current that Iout programs (harmonics 2 to 50 against the
fundamental), and its second harmonic, which shows the two signs' unequal
gains. The ``model4q`` bench calibrates the whole variant's transistors with
Ix = −100 uA and Iy = Iz = 100 uA (``benches/model4q_cal.sp``) and the model
the same way (``benches/model4q_tb.sv``), and compares the sunk Iout averaged
from 16.5 to 17 us. Both codes and both signs must agree. Figures from
``signoff sim signoff/mdiv4q.toml line4q`` and ``model4q`` at each corner of
this revision, the core's six blocks extracted and the rectifier and steering
on their schematics, after calibration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, line and agreement runs
     - Largest error, \|Ix\| ≥ 5 uA
     - THD of the line current
     - Second harmonic
     - Input lost at turn-on, positive and negative half
     - S rises and falls at
     - Iout at (−100, 100, 100) uA, transistors and model
     - Difference
   * - typical
     - 32
     - 0.376%
     - 0.015%
     - 0.0028%
     - 0.33 uA, 0.15 uA
     - −1.20 uA, −0.35 uA
     - −100.27 uA, −100.29 uA
     - 0.016%
   * - slow_cold
     - 32
     - 0.579%
     - 0.031%
     - 0.016%
     - 0.24 uA, 0.12 uA
     - −1.31 uA, −0.40 uA
     - −100.43 uA, −100.45 uA
     - 0.017%
   * - fast_hot
     - 32
     - 0.382%
     - 0.014%
     - 0.0007%
     - 0.45 uA, 0.19 uA
     - −1.16 uA, −0.39 uA
     - −100.02 uA, −100.03 uA
     - 0.015%

The largest error lies at Ix = 5 uA at every corner, where the positive
half's ratio, up to 0.15% high, adds to the core's own error. The halves of the
rectifier differ by under 0.11% at every table current, most at 1 uA, and the
sink copy by under 0.03%. The second harmonic comes mostly from those ratios
and from the halves' unequal turn-on. The sign trip adds a little: between 0
and :math:`I_{on}` on the way down P is still 0, so Iout keeps the sourced sign
for about 20 us of each cycle. With S set to trip at zero in the slow_cold
run's parameters, its second harmonic falls from 0.016% to 0.015%.

The planted fault ``steer_sign`` makes the steering model pass the sunk current
out of the pin, so Iout keeps the sourced sign whenever P = 1. Over the line
cycle the negative half of Ix then comes out with the wrong sign, and the
line4q error reaches 200%.
