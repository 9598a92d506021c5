* mdiv4q whole circuit: supply ramp, reset, calibration, then the four sign pairs at two points
.include $ROOT/benches/harness4q.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})

* points from 13 us with 0.5 us edges, one sign change at a time: (x, y, 100) with x, y = +-100 in
* the sign order ++, +-, --, -+, held 4 us each, then (x, y, 200) with x = +-5, y = +-60 in the order
* -+, --, +-, ++, held 6 us each, since a rectifier's pin takes some 3 us to return to its level
* after a sign change at 5 uA
iix 0 nx pwl(0 100u 21u 100u 21.5u -100u 29u -100u 29.5u -5u 41u -5u 41.5u 5u)
iiy 0 ny pwl(0 100u 17u 100u 17.5u -100u 25u -100u 25.5u 60u 35u 60u 35.5u -60u 47u -60u 47.5u 60u)
iiz 0 nz pwl(0 100u 29u 100u 29.5u 200u)

.control
set num_threads=1
save vmx#branch vmy#branch vmz#branch vmo#branch done vddl t0 t1 t2 t3 t4 t5 sx sy
tran 20n 53u 0 5n
meas tran vl find v(vddl) at=13u
meas tran b0 find v(t0) at=13u
meas tran b1 find v(t1) at=13u
meas tran b2 find v(t2) at=13u
meas tran b3 find v(t3) at=13u
meas tran b4 find v(t4) at=13u
meas tran b5 find v(t5) at=13u
let code = (b0+2*b1+4*b2+8*b3+16*b4+32*b5)/vl
echo "trim_code = $&code"
meas tran done_level find v(done) at=13u
let cal_done = done_level gt 0.5*vl
echo "cal_done = $&cal_done"
let err = 100*(i(vmo)*i(vmz)/(i(vmx)*i(vmy)) - 1)
* points in the order of the sources: 1 ++, 2 +-, 3 --, 4 -+ at 100 ua, 5 -+, 6 --, 7 +-, 8 ++ at 5 ua
meas tran e1 avg err from=16u to=17u
meas tran e2 avg err from=20u to=21u
meas tran e3 avg err from=24u to=25u
meas tran e4 avg err from=28u to=29u
meas tran e5 avg err from=34u to=35u
meas tran e6 avg err from=40u to=41u
meas tran e7 avg err from=46u to=47u
meas tran e8 avg err from=52u to=53u
echo "errors $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8"
let emax = 0
if abs(e1) gt emax
  let emax = abs(e1)
end
if abs(e2) gt emax
  let emax = abs(e2)
end
if abs(e3) gt emax
  let emax = abs(e3)
end
if abs(e4) gt emax
  let emax = abs(e4)
end
if abs(e5) gt emax
  let emax = abs(e5)
end
if abs(e6) gt emax
  let emax = abs(e6)
end
if abs(e7) gt emax
  let emax = abs(e7)
end
if abs(e8) gt emax
  let emax = abs(e8)
end

* sign asymmetry: the same magnitudes with one sign changed, x pairs then y pairs at each level
let asym = 0
if abs(e1 - e4) gt asym
  let asym = abs(e1 - e4)
end
if abs(e2 - e3) gt asym
  let asym = abs(e2 - e3)
end
if abs(e1 - e2) gt asym
  let asym = abs(e1 - e2)
end
if abs(e4 - e3) gt asym
  let asym = abs(e4 - e3)
end
if abs(e8 - e5) gt asym
  let asym = abs(e8 - e5)
end
if abs(e7 - e6) gt asym
  let asym = abs(e7 - e6)
end
if abs(e8 - e7) gt asym
  let asym = abs(e8 - e7)
end
if abs(e5 - e6) gt asym
  let asym = abs(e5 - e6)
end
echo "sign_asym_max_pct = $&asym"
echo "err_cal_max_pct = $&emax"
.endc
.end
