* mdiv whole circuit: supply ramp, reset, calibration, then four multiply and divide points
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})

* points held 8 us each from 16 us: (100, 100, 100), (200, 60, 100), (50, 30, 100), (150, 170, 200)
ii1 0 n1 pwl(0 100u 16u 100u 16.1u 200u 24u 200u 24.1u 50u 32u 50u 32.1u 150u)
ii2 0 n2 pwl(0 100u 16u 100u 16.1u 60u 24u 60u 24.1u 30u 32u 30u 32.1u 170u)
ii3 0 n3 pwl(0 100u 16u 100u 16.1u 100u 24u 100u 24.1u 100u 32u 100u 32.1u 200u)

.control
set num_threads=1
save vm1#branch vm2#branch vm3#branch vmo#branch done vddl t0 t1 t2 t3 t4 t5
* at most 5 ns a step: with 10 ns, mismatch samples still stopped at clock edges on the extracted quad
tran 20n 40u 0 5n
meas tran vl find v(vddl) at=15u
meas tran b0 find v(t0) at=15u
meas tran b1 find v(t1) at=15u
meas tran b2 find v(t2) at=15u
meas tran b3 find v(t3) at=15u
meas tran b4 find v(t4) at=15u
meas tran b5 find v(t5) at=15u
let code = (b0+2*b1+4*b2+8*b3+16*b4+32*b5)/vl
echo "trim_code = $&code"
meas tran done_level find v(done) at=15u
let err = 100*(i(vmo)*i(vm3)/(i(vm1)*i(vm2)) - 1)
meas tran e1 avg err from=14u to=16u
meas tran e2 avg err from=22u to=24u
meas tran e3 avg err from=30u to=32u
meas tran e4 avg err from=38u to=40u
let emax = abs(e1)
if abs(e2) gt emax
  let emax = abs(e2)
end
if abs(e3) gt emax
  let emax = abs(e3)
end
if abs(e4) gt emax
  let emax = abs(e4)
end
echo "err_cal_max_pct = $&emax"
.endc
.end
