* calibration run: supply ramp from 0 v, reset release at 4 us, inputs at the 50 ua reference.
* included by the cal bench and by the calibration trace, which adds its own control block
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
ii1 0 n1 50u
ii2 0 n2 50u
ii3 0 n3 50u

.control
set num_threads=1
save vmo#branch vmr#branch done vddl t0 t1 t2 t3 t4 t5 xdut.xanalog.k xdut.xanalog.xcmp.kref xdut.cmp
* at most 5 ns a step: with 10 ns, mismatch samples still stopped at clock edges on the extracted quad
tran 20n 16.1u 0 5n
meas tran done_level find v(done) at=16u
meas tran vl find v(vddl) at=16u
let cal_done = done_level gt 0.5*vl
echo "done = $&cal_done"
let err = 100*(i(vmo)/i(vmr) - 1)
meas tran e avg err from=15.5u to=16u
let iout_err = abs(e)
echo "iout_err_pct = $&iout_err"
.endc
