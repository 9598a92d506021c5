* mdiv model parameters: output loop crossover and phase margin by the tian method, at 100 ua and on the reference
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
.option method=gear reltol=1e-5 rshunt=1e10
.param cal=0 cen=1

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xa vdda vddl a1 a2 a3 core i1=100u i2=100u i3=100u code=32 cen={cen} cal={cal} vinj=1
xb vdda vddl b1 b2 b3 core i1=100u i2=100u i3=100u code=32 cen={cen} cal={cal} iinj=1

.control
set num_threads=1
* pins, then the reference
foreach mode 0 1
  if $mode = 1
    alterparam cal=1
    alterparam cen=0
  end
  reset
  ac dec 40 10k 1g
  let ia = v.xa.vt#branch
  let ib = v.xb.vt#branch
  let vb = v(xb.out)
  let loopgain = -(ib*ib - ia*vb + ib)/(ib*ib - ia*vb)
  let mag = db(loopgain)
  let phase = 180/pi*cph(loopgain)
  meas ac fc when mag=0 fall=1
  meas ac phase_c find phase when mag=0 fall=1
  let pm = 180 + phase_c
  if $mode = 0
    echo "loop normal $&fc $&pm"
  else
    echo "loop reference $&fc $&pm"
  end
end
.endc
.end
