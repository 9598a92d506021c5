* mdiv calibration trace: the cal bench's run, with the code, k, kref and cal_done written to cal_trace.txt
.include $ROOT/benches/cal_run.sp

.control
set wr_singlescale
set wr_vecnames
wrdata cal_trace.txt v(vddl) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(done) v(xdut.xanalog.k) v(xdut.xanalog.xcmp.kref) v(xdut.cmp) i(vmo) i(vmr)
.endc
.end
