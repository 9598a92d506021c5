* input mirrors alone: each channel's output over its pin current from 5 to 200 ua, against its ratio at 50 ua
.include $ROOT/cells/mdiv_mirror.spice
.param iin=50u vc=1.2 vcol=1.5
* rshunt: the switched-off reference copies leave nodes that only off devices touch; without it
* every slow_cold point converged only through ngspice's transient fallback
.option method=gear reltol=1e-5 rshunt=1e12

vdda vdda 0 {vdd}
xdut vdda 0 iin1 iin2 iin3 iref ibias c col2 col3 ma k kbias pb vcp casg calh calhb mdiv_mirror

* normal mode: pins on the channels, reference copies off
vcalh calh 0 0
vcalhb calhb 0 {vdd}

* pin currents and bias from the bench
i1 vdda iin1 {iin}
i2 vdda iin2 {iin}
i3 vdda iin3 {iin}
iref vdda iref 50u
ibias vdda ibias 10u

* outputs held inside the headroom table, read through their sources
vc c 0 {vc}
vcol2 col2 0 {vcol}
vcol3 col3 0 {vcol}
vma ma 0 0.6

* loads as the other blocks make them: tail reference at pb, comparator bias diode at kbias, r_k at k
xpb pb pb vdda vdda sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xkb kbias kbias 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
rk k 0 150k

.control
set num_threads=1
let worst = 0
let ref1 = 0
let ref2 = 0
let ref3 = 0
* the low, middle and high end of each output's range; each level is judged against its own 50 ua point
compose vc_list values 0.85 1.2 1.6
compose vcol_list values 1.1 1.5 1.9
let level = 0
while level < length(vc_list)
  let vc_now = vc_list[level]
  let vcol_now = vcol_list[level]
  let level = level + 1
  alterparam vc = $&vc_now
  alterparam vcol = $&vcol_now
  alterparam iin = 50e-6
  reset
  op
  let ref1 = i(vc)/50e-6
  let ref2 = i(vcol2)/50e-6
  let ref3 = i(vcol3)/50e-6
  echo "level $&vc_now $&vcol_now: ratio_50u = $&ref1 $&ref2 $&ref3"
  foreach current 5e-6 10e-6 20e-6 100e-6 200e-6
    alterparam iin = $current
    reset
    op
    let dev1 = 100*(i(vc)/$current/ref1 - 1)
    let dev2 = 100*(i(vcol2)/$current/ref2 - 1)
    let dev3 = 100*(i(vcol3)/$current/ref3 - 1)
    echo "point $&vc_now $current: dev_pct = $&dev1 $&dev2 $&dev3"
    if abs(dev1) gt worst
      let worst = abs(dev1)
    end
    if abs(dev2) gt worst
      let worst = abs(dev2)
    end
    if abs(dev3) gt worst
      let worst = abs(dev3)
    end
  end
end
echo "ratio_dev_max_pct = $&worst"
.endc
.end
