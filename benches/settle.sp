* mdiv trim settling: the code steps from 100000 by 16 codes up and down with the inputs at 50 ua,
* and iout is read 480 ns later, where the latch would decide; the error is in codes of the final step
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
* gmin and abstol as in benches/harness.sp, which this deck does not include
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11 abstol=1e-11
.param code2=48

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xc vdda vddl p1 p2 p3 core i1=50u i2=50u i3=50u code=32 code2={code2} tstep=1u cen=0 cal=0

.control
set num_threads=1
let worst = 0
foreach target 48 16
  alterparam code2=$target
  reset
  save v.xc.vmo#branch
  tran 5n 6u 0 5n
  meas tran before find i(v.xc.vmo) at=0.99u
  meas tran decision find i(v.xc.vmo) at=1.48u
  meas tran final avg i(v.xc.vmo) from=5.5u to=6u
  let code_step = abs(final - before)/16
  let error = abs(decision - final)/code_step
  echo "step to $target: code step $&code_step A, error at the decision $&error codes"
  if error gt worst
    let worst = error
  end
end
echo "settle_error_codes = $&worst"
.endc
.end
