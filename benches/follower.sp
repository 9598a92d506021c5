* mdiv quad follower loops: phase margin at the follower gates by the tian method
* two copies of the core, one with voltage and one with current injection
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
.option method=gear reltol=1e-5 rshunt=1e12
.param i1=5u i2=5u i3=5u vina=0 iina=0 vinb=0 iinb=0

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xa vdda vddl a1 a2 a3 core i1={i1} i2={i2} i3={i3} cen=1 vinja={vina} vinjb={vinb}
xb vdda vddl b1 b2 b3 core i1={i1} i2={i2} i3={i3} cen=1 iinja={iina} iinjb={iinb}

.control
set num_threads=1
let pm_min = 180

* iin2 and iin3 at 5 and 200 ua, moved to the edge of the 0.3 to 1.0 ratio where a pair leaves it
compose iin1 values 5u 200u
compose iin2 values 5u 5.1u 60u 200u
compose iin3 values 5u 17u 200u 200u

foreach k 0 1
  foreach j 0 1 2 3
    let v1 = iin1[$k]
    let v2 = iin2[$j]
    let v3 = iin3[$j]
    alterparam i1=$&v1
    alterparam i2=$&v2
    alterparam i3=$&v3
    foreach side 1 2
      if $side = 1
        set loopname = a
        alterparam vina=1
        alterparam iina=1
        alterparam vinb=0
        alterparam iinb=0
      else
        set loopname = b
        alterparam vina=0
        alterparam iina=0
        alterparam vinb=1
        alterparam iinb=1
      end
      reset
      ac dec 40 10k 10g

      * the same formula as the m0 gate loop: gate side positive, current into the collector node
      if $side = 1
        let ia = v.xa.vta#branch
        let ib = v.xb.vta#branch
        let vb = v(xb.col2)
      else
        let ia = v.xa.vtb#branch
        let ib = v.xb.vtb#branch
        let vb = v(xb.col3)
      end
      let loopgain = -(ib*ib - ia*vb + ib)/(ib*ib - ia*vb)
      let mag = db(loopgain)
      let phase = 180/pi*cph(loopgain)

      * a second crossing would show peaking above the first, so both ends are checked
      meas ac fc when mag=0 fall=1
      meas ac phase_c find phase when mag=0 fall=1
      meas ac phase_l find phase when mag=0 fall=last
      let pm = 180 + phase_c
      if 180 + phase_l lt pm
        let pm = 180 + phase_l
      end
      let fc_mhz = fc/1e6
      let pa = 1e6*v1
      let pb = 1e6*v2
      let pc = 1e6*v3
      echo "point ($&pa, $&pb, $&pc) ua loop $loopname: fc_mhz $&fc_mhz pm_deg $&pm"
      if pm lt pm_min
        let pm_min = pm
      end
    end
  end
end
echo "pm_min_deg = $&pm_min"
.endc
.end
