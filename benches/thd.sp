* mdiv distortion: iin1 a 100 khz sine from 10 to 200 ua, iin2/iin3 = 0.45, after calibration
* iin3 is 17 ua up to 44 us and 200 ua after; fourier takes the last period of each
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
ii1 0 n1 dc 0 sin(105u 95u 100k 14u)
ii2 0 n2 pwl(0 7.65u 44u 7.65u 44.1u 90u)
ii3 0 n3 pwl(0 17u 44u 17u 44.1u 200u)

.control
set num_threads=1
save vmo#branch vm1#branch
stop when time = 44u
* at most 5 ns a step: with 10 ns, mismatch samples still stopped at clock edges on the extracted quad
tran 20n 74u 0 5n
fourier 100k vmo#branch
resume
fourier 100k vmo#branch
.endc
.end
