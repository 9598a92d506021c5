* mdiv supply current after calibration, inputs at 100 ua
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
ii1 0 n1 100u
ii2 0 n2 100u
ii3 0 n3 100u

.control
set num_threads=1
save vdda#branch vddl#branch done
* at most 5 ns a step: with 10 ns, mismatch samples still stopped at clock edges on the extracted quad
tran 20n 20u 0 5n
meas tran ia avg i(vdda) from=15u to=20u
meas tran il avg i(vddl) from=15u to=20u
let idd = -1e3*(ia+il)
echo "idd_ma = $&idd"
.endc
.end
