* mdiv4q whole circuit: supply ramp, reset, calibration, then the four sign pairs at two points
.include $ROOT/benches/harness4q.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})

* points held 4 us each from 13 us, with 0.5 us edges: (x, y, 100) with x, y = +-100 in the sign
* order ++, +-, --, -+, then (x, y, 200) with x = +-5, y = +-60 in the order -+, --, +-, ++, so
* that one sign changes at a time
iix 0 nx pwl(0 100u 21u 100u 21.5u -100u 29u -100u 29.5u -5u 37u -5u 37.5u 5u)
iiy 0 ny pwl(0 100u 17u 100u 17.5u -100u 25u -100u 25.5u 60u 33u 60u 33.5u -60u 41u -60u 41.5u 60u)
iiz 0 nz pwl(0 100u 29u 100u 29.5u 200u)

.control
set num_threads=1
save vmx#branch vmy#branch vmz#branch vmo#branch done vddl t0 t1 t2 t3 t4 t5 sx sy
tran 20n 45u 0 5n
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
let emax = 0
foreach stop 17u 21u 25u 29u 33u 37u 41u 45u
  let start = $stop - 1u
  meas tran e avg err from=$&start to=$stop
  meas tran io find i(vmo) at=$stop
  echo "point to $stop: iout $&io error $&e"
  if abs(e) gt emax
    let emax = abs(e)
  end
end
echo "err_cal_max_pct = $&emax"
.endc
.end
