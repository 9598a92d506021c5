* mdiv output clamps: supply ramp with cal_en low, iin3 at zero and back, iin1 through zero and back
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

* cal_en stays low, so the mid code is held and the pins are passed
vrst rst_s 0 pwl(0 0 3u 0 3.005u {vddl})
vcal cal_s 0 0

* ramp at 100 ua, brown-in from 6 us, iout = 200 ua from 14 us, iin1 at zero from 22 us, 50 ua from 30 us
ii1 0 n1 pwl(0 100u 6u 100u 6.1u 200u 22u 200u 22.1u 0 30u 0 30.1u 50u)
ii2 0 n2 pwl(0 100u 6u 100u 6.1u 200u 14u 200u 14.1u 17u)
ii3 0 n3 pwl(0 100u 6u 100u 6.1u 0 14u 0 14.1u 17u)

.control
set num_threads=1
save vmo#branch vdda#branch
* at most 5 ns a step: with 10 ns, mismatch samples still stopped at clock edges on the extracted quad
tran 20n 40u 0 5n
let iout = 1e6*i(vmo)

meas tran ramp_peak max iout from=0 to=6u
meas tran brownin_peak max iout from=6u to=14u
let iout_peak_ua = max(ramp_peak, brownin_peak)
echo "iout_ramp_peak_ua = $&ramp_peak"
echo "iout_brownin_peak_ua = $&brownin_peak"
echo "iout_peak_ua = $&iout_peak_ua"

meas tran iout_zero_ua avg iout from=28u to=30u
meas tran final avg iout from=38u to=40u
let deviation = abs(iout/final - 1)
meas tran settled when deviation=0.01 cross=last from=30.1u to=40u
let recovery_us = 1e6*settled - 30.1
echo "recovery_us = $&recovery_us"
.endc
.end
