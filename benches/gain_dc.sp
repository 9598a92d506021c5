* mdiv gain, second part: the found code held, iin1 from 1 to 200 ua
* iin2/iin3 0.3, 0.6 and 1.0 at iin3 17, 100 and 200 ua, 0.5 and 1.0 at 10 ua, 1.0 at 5 ua,
* so that iin2 stays within 5 to 200 ua; the 1 ua end is reported apart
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
let vds_diff_max = 0
* a fresh operating point at each point: a dc sweep carried wrong solutions from one step to the next.
* reset comes before alter, since it reloads the sources as written
compose iin3_list values 5u 10u 10u 17u 17u 17u 100u 100u 100u 200u 200u 200u
compose ratio_list values 1.0 0.5 1.0 0.3 0.6 1.0 0.3 0.6 1.0 0.3 0.6 1.0
let pair = 0
while pair < length(iin3_list)
  let iin3 = iin3_list[pair]
  let iin2 = ratio_list[pair]*iin3
  let pair = pair + 1
  foreach iin1 1u 5u 10u 20u 50u 100u 200u
    reset
    alter ii1 dc = $iin1
    alter ii2 dc = $&iin2
    alter ii3 dc = $&iin3
    op
    let in1 = $iin1
    let in3 = iin3
    if abs(i(v.xc.vm1)/in1 - 1) gt 0.1
      echo "Error: iin1 of $iin1 not applied"
    end
    if abs(i(v.xc.vm2)/iin2 - 1) gt 0.1
      echo "Error: iin2 of $&iin2 not applied"
    end
    if abs(i(v.xc.vm3)/in3 - 1) gt 0.1
      echo "Error: iin3 of $&iin3 not applied"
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
    * inner probes, the only lines that name devices inside the core
    let m1 = @n.xc.xa.xmirror.xm13.nsg13_hv_nmos[vds] - @n.xc.xa.xmirror.xm13.nsg13_hv_nmos[vdss]
    let m2 = @n.xc.xa.xmirror.xfa1.nsg13_hv_nmos[vds] - @n.xc.xa.xmirror.xfa1.nsg13_hv_nmos[vdss]
    let vce2 = v(xc.xa.k2)
    let vce3 = v(xc.xa.k3)
    let dn1 = @n.xc.xa.xmirror.xm11.nsg13_hv_nmos[vds] - @n.xc.xa.xmirror.xm12.nsg13_hv_nmos[vds]
    let dn2 = @n.xc.xa.xmirror.xm21.nsg13_hv_nmos[vds] - @n.xc.xa.xmirror.xm22.nsg13_hv_nmos[vds]
    let dn3 = @n.xc.xa.xmirror.xm31.nsg13_hv_nmos[vds] - @n.xc.xa.xmirror.xm32.nsg13_hv_nmos[vds]
    let dp1 = @n.xc.xa.xmirror.xq11.nsg13_hv_pmos[vds] - @n.xc.xa.xmirror.xq12.nsg13_hv_pmos[vds]
    let dp2 = @n.xc.xa.xmirror.xq21.nsg13_hv_pmos[vds] - @n.xc.xa.xmirror.xq22.nsg13_hv_pmos[vds]
    let dp3 = @n.xc.xa.xmirror.xq31.nsg13_hv_pmos[vds] - @n.xc.xa.xmirror.xq32.nsg13_hv_pmos[vds]

    * headroom of the rough sink at ma: vds - vdsat of the copy and of a fixed unit
    foreach margin m1 m2
      if $margin lt sink_margin
        let sink_margin = $margin
      end
    end
    foreach vce vce2 vce3
      if $vce gt vce_max
        let vce_max = $vce
      end
    end

    * input device against its copy, nmos pairs and pmos diode pairs
    let vds_diff = 0
    foreach delta dn1 dn2 dn3 dp1 dp2 dp3
      if abs($delta) gt vds_diff
        let vds_diff = abs($delta)
      end
    end
    let vds_diff = 1000*vds_diff
    echo "vds_diff $&vds_diff mv"
    if in1 gt 1u and vds_diff gt vds_diff_max
      let vds_diff_max = vds_diff
    end
  end
end
echo "err_cal_max_pct = $&worst"
echo "err_cal_low_max_pct = $&worst_low"
echo "vce_max_v = $&vce_max"
echo "sink_margin_min_v = $&sink_margin"
echo "vds_diff_max_mv = $&vds_diff_max"
.endc

.end
