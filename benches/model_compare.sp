* mdiv model parameters: v(k) - v(kref) at dc on the reference, at the codes around the decision
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
.option method=gear reltol=1e-5 rshunt=1e12
.param code=32

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xc vdda vddl p1 p2 p3 core i1=100u i2=100u i3=100u code={code} cen=0 cal=1

.control
set num_threads=1
* the codes are set by the bench
foreach trial 31 32 33
  alterparam code=$trial
  reset
  op
  let vk = v(xc.xa.k) - v(xc.xa.xcmp.kref)
  echo "compare $trial $&vk"
end
.endc
.end
