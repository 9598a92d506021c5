* mdiv model parameters: the core at dc, trim weights, channel ratios and the quad's series term
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
.option method=gear reltol=1e-5 rshunt=1e12
.param code=32 cen=0

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xc vdda vddl p1 p2 p3 core i1=0 i2=0 i3=0 code={code} cen={cen} cal=0
ii1 0 p1 100u
ii2 0 p2 100u
ii3 0 p3 100u

.control
set num_threads=1

* trim weights at 100 ua, input-referred as v(d) - v(c) with the loop closed
foreach code 0 1 2 4 8 16 32 63
  alterparam code=$code
  reset
  op
  let voff = v(xc.xa.d) - v(xc.xa.c)
  let gain = i(v.xc.vmo)*i(v.xc.vm3)/(i(v.xc.vm1)*i(v.xc.vm2))
  echo "trim $code 0 $&voff $&gain"
end
alterparam code=32
alterparam cen=1
reset
op
let voff = v(xc.xa.d) - v(xc.xa.c)
let gain = i(v.xc.vmo)*i(v.xc.vm3)/(i(v.xc.vm1)*i(v.xc.vm2))
echo "trim 32 1 $&voff $&gain"

* channel ratios at the mid code: iin1 alone, iin2 alone, then iin2 and iin3 together
alterparam cen=0
foreach channel 1 2 3
  foreach current 1u 5u 20u 50u 100u 200u
    reset
    if $channel = 1
      alter ii1 dc = $current
    end
    if $channel = 2
      alter ii2 dc = $current
    end
    if $channel = 3
      alter ii2 dc = $current
      alter ii3 dc = $current
    end
    op
    let in1 = i(v.xc.vm1)
    let in2 = i(v.xc.vm2)
    let in3 = i(v.xc.vm3)
    let gain = i(v.xc.vmo)*in3/(in1*in2)
    echo "channel $channel $current $&in1 $&in2 $&in3 $&gain"
  end
end

* the quad's series term at the mid code, (iin1 - iin3)(1 - iin2/iin3) of -136.5 ua and +70 ua
foreach point 1 2
  reset
  if $point = 1
    alter ii1 dc = 5u
    alter ii2 dc = 60u
    alter ii3 dc = 200u
  else
    alter ii1 dc = 200u
    alter ii2 dc = 30u
    alter ii3 dc = 100u
  end
  op
  let in1 = i(v.xc.vm1)
  let in2 = i(v.xc.vm2)
  let in3 = i(v.xc.vm3)
  let gain = i(v.xc.vmo)*in3/(in1*in2)
  echo "series $point $&in1 $&in2 $&in3 $&gain"
end
.endc
.end
