* mdiv unity gain at 100 ua under mismatch: mid code first (cal_en low), then calibrated;
* then iin1 = 200 ua, iin2 = iin3 = 17 ua (iout = 200 ua), where the rough sinks at ma and mb
* leave the followers their least current: each follower must keep at least 5 ua in every sample
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 3u 0 3.005u {vddl} 6u {vddl} 6.005u 0 8u 0 8.005u {vddl})
vcal cal_s 0 pwl(0 0 6u 0 6.005u {vddl})
ii1 0 n1 pwl(0 100u 18.2u 100u 18.7u 200u)
ii2 0 n2 pwl(0 100u 18.2u 100u 18.7u 17u)
ii3 0 n3 pwl(0 100u 18.2u 100u 18.7u 17u)

.control
set num_threads=1
save vm1#branch vm2#branch vm3#branch vmo#branch vmr#branch done vddl t0 t1 t2 t3 t4 t5 v.xdut.xanalog.vfa#branch v.xdut.xanalog.vfb#branch
* at most 5 ns a step: with 10 ns, mismatch samples still stopped at clock edges on the extracted quad
tran 20n 20u 0 5n
let err = 100*(i(vmo)*i(vm3)/(i(vm1)*i(vm2)) - 1)
meas tran ugain_err_raw_pct avg err from=5.5u to=6u
meas tran ugain_err_cal_pct avg err from=17.5u to=18u
let ifa = 1e6*i(v.xdut.xanalog.vfa)
let ifb = 1e6*i(v.xdut.xanalog.vfb)
meas tran follower_a_ua min ifa from=19.5u to=20u
meas tran follower_b_ua min ifb from=19.5u to=20u
let follower_min_ua = follower_a_ua
if follower_b_ua lt follower_a_ua
  let follower_min_ua = follower_b_ua
end
echo "follower_min_ua = $&follower_min_ua"

* final code and its distance from either end of the range
meas tran vl find v(vddl) at=18u
meas tran b0 find v(t0) at=18u
meas tran b1 find v(t1) at=18u
meas tran b2 find v(t2) at=18u
meas tran b3 find v(t3) at=18u
meas tran b4 find v(t4) at=18u
meas tran b5 find v(t5) at=18u
let final_code = floor((b0+2*b1+4*b2+8*b3+16*b4+32*b5)/vl + 0.5)
let code_margin = final_code
if 63 - final_code lt code_margin
  let code_margin = 63 - final_code
end
echo "final_code = $&final_code"
echo "code_margin = $&code_margin"

.endc
.end
