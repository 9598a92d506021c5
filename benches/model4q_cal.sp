* mdiv4q model bench, transistor part: calibration from a supply ramp, then iout at (-100, 100, 100) ua
.include $ROOT/benches/mdiv4q/harness4q.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
iix 0 nx -100u
iiy 0 ny 100u
iiz 0 nz 100u

.control
set num_threads=1
save vmo#branch done vddl t0 t1 t2 t3 t4 t5 sx sy
tran 20n 17u 0 5n
meas tran vl find v(vddl) at=16.95u
meas tran b0 find v(t0) at=16.95u
meas tran b1 find v(t1) at=16.95u
meas tran b2 find v(t2) at=16.95u
meas tran b3 find v(t3) at=16.95u
meas tran b4 find v(t4) at=16.95u
meas tran b5 find v(t5) at=16.95u
meas tran done_level find v(done) at=16.95u
meas tran sx_level find v(sx) at=16.95u
meas tran sy_level find v(sy) at=16.95u
let code = (b0+2*b1+4*b2+8*b3+16*b4+32*b5)/vl
let cal_done = done_level gt 0.5*vl
let sx = sx_level gt 0.5*vl
let sy = sy_level gt 0.5*vl
meas tran iout avg vmo#branch from=16.5u to=17u
echo "cal_done = $&cal_done"
echo "trim_code = $&code"
echo "sx = $&sx"
echo "sy = $&sy"
* print keeps all the digits that echo drops
let iout_a = iout
print iout_a
.endc
.end
