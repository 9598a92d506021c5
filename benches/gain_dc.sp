* mdiv gain, second part: the found code held, iin1 from 1 to 200 ua
* iin2/iin3 0.3, 0.6 and 1.0 at iin3 17, 100 and 200 ua; the 1 ua end is reported apart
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
let worst_low = 0
let vce_max = 0
let sink_margin = 10
* a fresh operating point at each point: a dc sweep carried wrong solutions from one step to the next.
* reset comes before alter, since it reloads the sources as written
foreach iin3 17u 100u 200u
  foreach ratio 0.3 0.6 1.0
    let iin2 = $ratio*$iin3
    foreach iin1 1u 5u 10u 20u 50u 100u 200u
      reset
      alter ii1 dc = $iin1
      alter ii2 dc = $&iin2
      alter ii3 dc = $iin3
      op
      let in1 = $iin1
      let in3 = $iin3
      if abs(i(v.xc.vm1)/in1 - 1) gt 0.1
        echo "Error: iin1 of $iin1 not applied"
      end
      if abs(i(v.xc.vm3)/in3 - 1) gt 0.1
        echo "Error: iin3 of $iin3 not applied"
      end
      let iout = i(v.xc.vmo)
      let signed = 100*(iout*i(v.xc.vm3)/(i(v.xc.vm1)*i(v.xc.vm2)) - 1)
      let err = abs(signed)
      echo "point $&in1 $&iin2 $&in3 $&iout $&signed"
      if $iin1 = 1u
        if err gt worst_low
          let worst_low = err
        end
      else
        if err gt worst
          let worst = err
        end
      end
      * headroom of the rough sink at ma: vds - vdsat of the copy and of a fixed unit
      let m1 = @n.xc.xa.xmirror.xm13.nsg13_hv_nmos[vds] - @n.xc.xa.xmirror.xm13.nsg13_hv_nmos[vdss]
      let m2 = @n.xc.xa.xmirror.xfa1.nsg13_hv_nmos[vds] - @n.xc.xa.xmirror.xfa1.nsg13_hv_nmos[vdss]
      if m1 lt sink_margin
        let sink_margin = m1
      end
      if m2 lt sink_margin
        let sink_margin = m2
      end
      if v(xc.xa.k2) gt vce_max
        let vce_max = v(xc.xa.k2)
      end
      if v(xc.xa.k3) gt vce_max
        let vce_max = v(xc.xa.k3)
      end
    end
  end
end
echo "err_cal_max_pct = $&worst"
echo "err_cal_low_max_pct = $&worst_low"
echo "vce_max_v = $&vce_max"
echo "sink_margin_min_v = $&sink_margin"
.endc

.end
