* mdiv4q supply current after calibration, both signed inputs at -100 ua, iz at 100 ua
.include $ROOT/benches/harness4q.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})
iix 0 nx -100u
iiy 0 ny -100u
iiz 0 nz 100u

.control
set num_threads=1
save vdda#branch vddl#branch vmo#branch done
tran 20n 20u 0 5n
meas tran ia avg i(vdda) from=15u to=20u
meas tran il avg i(vddl) from=15u to=20u
meas tran io avg i(vmo) from=15u to=20u
let io_ua = 1e6*io
echo "iout_ua = $&io_ua"
let idda = -1e3*ia
let iddl = -1e3*il
echo "idda_ma = $&idda"
echo "iddl_ma = $&iddl"
.endc
.end
