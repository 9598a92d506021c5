* mdiv gain, second part: the found code held, iin1 from 1 to 200 ua
* iin2/iin3 0.3, 0.6 and 1.0 at iin3 17, 100 and 200 ua, 0.5 and 1.0 at 10 ua, 1.0 at 5 ua,
* so that iin2 stays within 5 to 200 ua; the 1 ua end is reported apart
* each point prints: point iin1 iin2 iin3 iout signed_error_pct
.include $ROOT/benches/held_setup.sp

.control
set num_threads=1
let worst = 0
let worst_low = 0
let vce_max = 0
let sink_vds = 10
let vds_diff_max = 0
.include $ROOT/benches/gain_grid.sp
let pair = 0
while pair < length(iin3_list)
  let in3 = iin3_list[pair]
  let in2 = ratio_list[pair]*in3
  let pair = pair + 1
  let step = 0
  while step < length(iin1_list)
    let in1 = iin1_list[step]
    let step = step + 1
.include $ROOT/benches/held_point.sp
    let err = abs(signed)
    if in1 lt 2u
      if err gt worst_low
        let worst_low = err
      end
    else
      if err gt worst
        let worst = err
      end
    end

    * node voltages only, so that the probes hold on the extracted blocks
    let vce2 = v(xc.xa.k2)
    let vce3 = v(xc.xa.k3)
    let vma = v(xc.xa.ma)
    let dn1 = v(xc.xa.xmirror.x1) - v(xc.xa.xmirror.b1)
    let dn2 = v(xc.xa.xmirror.x2) - v(xc.xa.xmirror.b2)
    let dn3 = v(xc.xa.xmirror.x3) - v(xc.xa.xmirror.b3)
    let dp1 = v(xc.xa.xmirror.z1) - v(xc.xa.xmirror.f1)
    let dp2 = v(xc.xa.xmirror.z2) - v(xc.xa.xmirror.f2)
    let dp3 = v(xc.xa.xmirror.z3) - v(xc.xa.xmirror.f3)

    * drain of the rough sink at ma, which must stay above its saturation voltage
    if vma lt sink_vds
      let sink_vds = vma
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
echo "sink_vds_min_v = $&sink_vds"
echo "vds_diff_max_mv = $&vds_diff_max"
.endc

.end
