* mdiv transfer curves: the found code held, iin1 from 1 to 200 ua at iin3 = 100 ua, iin2/iin3 0.3 to 1.0
* each point prints: point iin1 iin2 iin3 iout signed_error_pct
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
.option method=gear reltol=1e-5 rshunt=1e10
.param code=32

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xc vdda vddl p1 p2 p3 core i1=0 i2=0 i3=0 code={code} cen=1 cal=0
ii1 0 p1 100u
ii2 0 p2 100u
ii3 0 p3 100u

.control
set num_threads=1
let worst = 0
let iin3 = 100u
* a fresh operating point at each point, with reset before alter, as in the gain bench
foreach iin2 30u 50u 70u 100u
  foreach iin1 1u 1.5u 2u 3u 5u 7u 10u 15u 20u 30u 50u 70u 100u 150u 200u
    reset
    alter ii1 dc = $iin1
    alter ii2 dc = $iin2
    alter ii3 dc = $&iin3
    op
    let in1 = $iin1
    let in2 = $iin2
    if abs(i(v.xc.vm1)/in1 - 1) gt 0.1
      echo "Error: iin1 of $iin1 not applied"
    end
    if abs(i(v.xc.vm2)/in2 - 1) gt 0.1
      echo "Error: iin2 of $iin2 not applied"
    end
    if abs(i(v.xc.vm3)/iin3 - 1) gt 0.1
      echo "Error: iin3 of $&iin3 not applied"
    end
    let iout = i(v.xc.vmo)
    let signed = 100*(iout*i(v.xc.vm3)/(i(v.xc.vm1)*i(v.xc.vm2)) - 1)
    echo "point $&in1 $&in2 $&iin3 $&iout $&signed"
    if in1 ge 5u and abs(signed) gt worst
      let worst = abs(signed)
    end
  end
end
echo "err_cal_max_pct = $&worst"
.endc

.end
