* mdiv_steer alone: sunk copy against sourced current, and the margins of its two level loops
.include $ROOT/cells/mdiv_steer.spice
.option method=gear reltol=1e-5 rshunt=1e12

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
ibias 0 nb 10u
xb0 nb nb 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=9u pd=9u

* p = 0 and p = 1 beside each other, iout at 1.2 V and at vdda - 0.8 V
vlo olo 0 1.2
vhi ohi 0 {vdd-0.8}
vo1 olo o1 0
vo2 olo o2 0
vo3 ohi o3 0
vo4 ohi o4 0
i1 0 n1 1.5u
i2 0 n2 1.5u
i3 0 n3 1.5u
i4 0 n4 1.5u
x1 vdda vddl 0 nb n1 o1 0 0 vddl mdiv_steer
x2 vdda vddl 0 nb n2 o2 vdda 0 vddl mdiv_steer
x3 vdda vddl 0 nb n3 o3 0 0 vddl mdiv_steer
x4 vdda vddl 0 nb n4 o4 vdda 0 vddl mdiv_steer

.control
set num_threads=1
let err_max = 0
let pm = 0
let pm_copy = 180
let pm_input = 180
foreach iin 1.5u 3u 10u 30u 100u 200u 300u 434u
  alter i1 dc = $iin
  alter i2 dc = $iin
  alter i3 dc = $iin
  alter i4 dc = $iin
  op
  let e_lo = 100*(-i(vo2)/i(vo1) - 1)
  let e_hi = 100*(-i(vo4)/i(vo3) - 1)
  echo "point $iin: vh $&v(x4.vh) m $&v(x4.m) drop $&v(n1) $&v(n3) r $&v(x2.r) sourced $&i(vo1) $&i(vo3) sunk $&i(vo2) $&i(vo4) error $&e_lo $&e_hi a $&v(x2.a) $&v(x4.a) b $&v(x2.b) $&v(x4.b) g $&v(x2.g)"
  if abs(e_lo) gt err_max
    let err_max = abs(e_lo)
  end
  if abs(e_hi) gt err_max
    let err_max = abs(e_hi)
  end
  alter @v.x2.vbs[acmag] = 1
  ac dec 20 1k 1g
  let tl = -v(x2.b)/v(x2.bs)
  let mag = db(tl)
  let ph = 180/pi*cph(tl)
  meas ac fc when mag=0 fall=1
  meas ac phc find ph when mag=0 fall=1
  let pm = 180 + phc
  echo "  copy loop x2: fc $&fc pm $&pm"
  if pm lt pm_copy
    let pm_copy = pm
  end
  alter @v.x2.vbs[acmag] = 0
  alter @v.x2.vas[acmag] = 1
  ac dec 20 1k 1g
  let tl = -v(x2.a)/v(x2.as)
  let mag = db(tl)
  let ph = 180/pi*cph(tl)
  meas ac fc when mag=0 fall=1
  meas ac phc find ph when mag=0 fall=1
  let pm = 180 + phc
  echo "  input loop x2: fc $&fc pm $&pm"
  if pm lt pm_input
    let pm_input = pm
  end
  alter @v.x2.vas[acmag] = 0
  alter @v.x4.vbs[acmag] = 1
  ac dec 20 1k 1g
  let tl = -v(x4.b)/v(x4.bs)
  let mag = db(tl)
  let ph = 180/pi*cph(tl)
  meas ac fc when mag=0 fall=1
  meas ac phc find ph when mag=0 fall=1
  let pm = 180 + phc
  echo "  copy loop x4: fc $&fc pm $&pm"
  if pm lt pm_copy
    let pm_copy = pm
  end
  alter @v.x4.vbs[acmag] = 0
  alter @v.x4.vas[acmag] = 1
  ac dec 20 1k 1g
  let tl = -v(x4.a)/v(x4.as)
  let mag = db(tl)
  let ph = 180/pi*cph(tl)
  meas ac fc when mag=0 fall=1
  meas ac phc find ph when mag=0 fall=1
  let pm = 180 + phc
  echo "  input loop x4: fc $&fc pm $&pm"
  if pm lt pm_input
    let pm_input = pm
  end
  alter @v.x4.vas[acmag] = 0
end
echo "sink_err_max_pct = $&err_max"
echo "copy_pm_min_deg = $&pm_copy"
echo "input_pm_min_deg = $&pm_input"
.endc
.end
