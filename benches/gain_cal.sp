* mdiv gain, first part: calibration from a supply ramp, inputs at 50 ua, prints the found code
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
ii1 0 n1 50u
ii2 0 n2 50u
ii3 0 n3 50u

.control
set num_threads=1
save done vddl t0 t1 t2 t3 t4 t5
* at most 5 ns a step: with 10 ns, mismatch samples still stopped at clock edges on the extracted quad
tran 20n 15u 0 5n
meas tran vl find v(vddl) at=15u
meas tran b0 find v(t0) at=15u
meas tran b1 find v(t1) at=15u
meas tran b2 find v(t2) at=15u
meas tran b3 find v(t3) at=15u
meas tran b4 find v(t4) at=15u
meas tran b5 find v(t5) at=15u
meas tran done_level find v(done) at=15u
let code = (b0+2*b1+4*b2+8*b3+16*b4+32*b5)/vl
let cal_done = done_level gt 0.5*vl
echo "cal_done = $&cal_done"
echo "trim_code = $&code"
.endc
.end
