* mdiv calibration trace: the cal bench's run, with the code, k, kref and cal_done written to cal_trace.txt
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e10

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
ii1 0 n1 50u
ii2 0 n2 50u
ii3 0 n3 50u

.control
set num_threads=1
save vmo#branch vmr#branch done vddl t0 t1 t2 t3 t4 t5 xdut.xanalog.k xdut.xanalog.xcmp.kref xdut.cmp
* at most 5 ns a step, as in the cal bench
tran 20n 16.1u 0 5n

* written before the figures, since let done below hides the node vector done
set wr_singlescale
set wr_vecnames
wrdata cal_trace.txt v(vddl) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(done) v(xdut.xanalog.k) v(xdut.xanalog.xcmp.kref) v(xdut.cmp) i(vmo) i(vmr)

meas tran done_level find v(done) at=16u
meas tran vl find v(vddl) at=16u
let done = done_level gt 0.5*vl
echo "done = $&done"
let err = 100*(i(vmo)/i(vmr) - 1)
meas tran e avg err from=15.5u to=16u
let iout_err = abs(e)
echo "iout_err_pct = $&iout_err"
.endc
.end
