* mdiv under mismatch at the ratio-39 point: calibration at the reference, then iin1 = 200 ua,
* iin2 = 5.1 ua, iin3 = 17 ua with the found code held
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 3u 0 3.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
ii1 0 n1 pwl(0 100u 13.2u 100u 13.7u 200u)
ii2 0 n2 pwl(0 100u 13.2u 100u 13.7u 5.1u)
ii3 0 n3 pwl(0 100u 13.2u 100u 13.7u 17u)

.control
set num_threads=1
save vm1#branch vm2#branch vm3#branch vmo#branch
* at most 5 ns a step: with 10 ns, mismatch samples still stopped at clock edges on the extracted quad
tran 20n 20u 0 5n
let err = 100*(i(vmo)*i(vm3)/(i(vm1)*i(vm2)) - 1)
meas tran ugain_err_cal_pct avg err from=12.5u to=13u
meas tran ratio_err_cal_pct avg err from=19u to=20u
.endc
.end
