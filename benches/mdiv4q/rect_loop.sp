* input rectifier alone: conveyor loop phase margin by the tian method at the amplifier input
.include $ROOT/cells/mdiv_rect.spice
.option method=gear reltol=1e-5 rshunt=1e12 itl1=1000

vdda vdda 0 {vdd}
xdut vdda 0 pin out s ibias mdiv_rect
ib vdda ibias 10u
xbd ibias ibias 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* 5 pf at the pin, source included; out into the core's input level
iin 0 pin 1u
cpin pin 0 5p
vo out 0 1.2

* current injection into the pin; the voltage is injected by the cell's 0 v probe between the pin
* and the amplifier input
iinj 0 pin dc 0 ac 0

.control
set num_threads=1
let pm_min = 180
let lost_points = 0

* one copy, injected twice: with two copies in one circuit some operating points at slow_cold
* converged only by the transient fallback
foreach point 1u 5u 200u -1u -5u -200u
  alter iin dc = $point
  alter @v.xdut.vlp[acmag] = 1
  alter iinj acmag = 0
  ac dec 40 1k 1g
  let ia = v.xdut.vlp#branch
  set voltage_run = $curplot
  alter @v.xdut.vlp[acmag] = 0
  alter iinj acmag = 1
  ac dec 40 1k 1g
  let ia = {$voltage_run}.ia
  let ib = v.xdut.vlp#branch
  let vb = v(pin)
  let loopgain = -(ib*ib - ia*vb + ib)/(ib*ib - ia*vb)
  let mag = db(loopgain)
  let phase = 180/pi*cph(loopgain)

  * a second crossing would show peaking above the first, so both ends are checked
  meas ac fc when mag=0 fall=1
  meas ac phase_c find phase when mag=0 fall=1
  meas ac phase_l find phase when mag=0 fall=last
  meas ac gain_low find mag at=1k
  let pm = 180 + phase_c
  if 180 + phase_l lt pm
    let pm = 180 + phase_l
  end
  let fc_mhz = fc/1e6
  echo "point $point: fc_mhz $&fc_mhz pm_deg $&pm gain_db $&gain_low"
  if gain_low lt 30
    let lost_points = lost_points + 1
  end
  if pm lt pm_min
    let pm_min = pm
  end
end

* a point whose operating point left regulation gives no figure, so the row fails
if lost_points eq 0
  echo "pm_min_deg = $&pm_min"
else
  echo "$&lost_points points out of regulation, under 30 db of loop gain at 1 khz"
end
.endc
.end
