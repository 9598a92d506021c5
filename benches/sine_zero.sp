* mdiv through zero: iin1 a 100 khz sine from 0 to 200 ua, iin2/iin3 = 0.45 at iin3 = 100 ua,
* calibration from a supply ramp first. the run that stopped at the 11.5 us clock edge at slow_cold
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
ii1 0 n1 dc 0 sin(100u 100u 100k 14u)
ii2 0 n2 45u
ii3 0 n3 100u

.control
set num_threads=1
save vmo#branch vm1#branch done vddl
tran 20n 24u 0 5n
let t_end_us = 1e6*time[length(time) - 1]
echo "t_end_us = $&t_end_us"
meas tran done_level find v(done) at=23.9u
meas tran vl find v(vddl) at=23.9u
let cal_done = done_level gt 0.5*vl
echo "done = $&cal_done"
.endc
.end
