* input rectifier alone: conveyor loop phase margin by the tian method at the amplifier input
.include $ROOT/cells/mdiv_rect.spice
.option method=gear reltol=1e-5 rshunt=1e12

vdda vdda 0 {vdd}

* one copy with voltage injection (the cell's 0 v probe between pin and amplifier input) and one
* with current injection into the pin
xa vdda pina half
xb vdda pinb half
iinj 0 pinb dc 0 ac 1

.subckt half vdda pin
xdut vdda 0 pin out s ibias mdiv_rect
ib vdda ibias 10u
xbd ibias ibias 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* 5 pf at the pin, source included
iin 0 pin 1u
cpin pin 0 5p
vo out 0 1.2
.ends

.control
set num_threads=1
let pm_min = 180
let lost_points = 0
alter @v.xa.xdut.vlp[acmag] = 1

* each point's operating point starts from the last one, and 200 ua of either sign is reached in
* steps of 10 ua: in larger steps, -200 ua at slow_cold failed every stepping method and stopped
* with the pair's gates reversed
foreach point 1u 5u 200u -1u -5u -200u
  if abs($point) gt 100e-6
    foreach frac 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95
      let now = $point*$frac
      alter @i.xa.iin[dc] = $&now
      alter @i.xb.iin[dc] = $&now
      op
    end
  end
  alter @i.xa.iin[dc] = $point
  alter @i.xb.iin[dc] = $point
  ac dec 40 1k 1g
  let ia = v.xa.xdut.vlp#branch
  let ib = v.xb.xdut.vlp#branch
  let vb = v(pinb)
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
