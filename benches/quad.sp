* diode quad alone from bench sources: log-domain error, follower currents, vce of d2 and d3
.include $ROOT/cells/mdiv_quad.spice
.include $ROOT/cells/mdiv_follow.spice
.param i1=5u i2=60u i3=200u
.param iout={i1*i2/i3}
.option method=gear reltol=1e-5

vdda vdda 0 {vdd}
xq 0 c d ma mb k2 k3 mdiv_quad
xf 0 ma mb col2 col3 col2 col3 fa fb k2 k3 casg mdiv_follow
vfa vdda fa 0
vfb vdda fb 0

* quad cascode gate as the bias makes it, two nmos diodes at 10 ua
ib vdda casg 10u
xb1 casg casg cgb 0 sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xb2 cgb cgb 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=41u pd=41u

* inputs from high-impedance bench sources; rough sinks at 0.9 of the current plus 40 ua
i1 vdda c {i1}
i2 vdda col2 {i2}
i3 vdda col3 {i3}
iout vdda d {iout}
ima ma 0 {0.9*i1+40u}
imb mb 0 {0.9*iout+40u}

* thermal voltage times nf, for the log-domain error
bvt nfvt 0 v=1.018*8.617333e-5*(temper+273.15)

.control
set num_threads=1
let worst = 0
foreach point 1 2
  if $point = 2
    alterparam i1=200u
    alterparam i2=5.1u
    alterparam i3=17u
    reset
  end
  op
  let err = 100*(exp((v(c)-v(d))/v(nfvt))-1)
  let follower_a = 1e6*i(vfa)
  let follower_b = 1e6*i(vfb)
  let vce_d2 = v(k2)
  let vce_d3 = v(k3)
  echo "point $point: log_error_pct = $&err follower_a_ua = $&follower_a follower_b_ua = $&follower_b vce_d2_v = $&vce_d2 vce_d3_v = $&vce_d3"
  if abs(err) gt worst
    let worst = abs(err)
  end
end
echo "log_error_max_pct = $&worst"
.endc
.end
