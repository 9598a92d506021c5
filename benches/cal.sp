* mdiv calibration: supply ramp from 0 v, reset release at 4 us, inputs at the 50 ua reference
.include $ROOT/benches/cal_run.sp
.end
