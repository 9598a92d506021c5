* follower loops a and b of the follower block with the quad, phase margin by the tian method
.include $ROOT/cells/mdiv_quad.spice
.include $ROOT/cells/mdiv_follow.spice
.option method=gear reltol=1e-5
.param i1=5u i2=5u i3=5u vina=0 iina=0 vinb=0 iinb=0

vdda vdda 0 {vdd}

* one copy with voltage and one with current injection
xa vdda half i1={i1} i2={i2} i3={i3} vinja={vina} vinjb={vinb}
xb vdda half i1={i1} i2={i2} i3={i3} iinja={iina} iinjb={iinb}

.subckt half vdda i1=5u i2=5u i3=5u vinja=0 iinja=0 vinjb=0 iinjb=0
xq 0 c d ma mb k2 k3 mdiv_quad
xf 0 ma mb col2 col3 ga gb fa fb k2 k3 casg mdiv_follow
vfa vdda fa 0
vfb vdda fb 0

* cascode gate as the mirror's bias makes it, two nmos diodes at 10 ua
ib vdda casg 10u
xb1 casg casg cgb 0 sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xb2 cgb cgb 0 0 sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=41u pd=41u

* inputs from high-impedance sources, the rough sinks at 0.9 of the current plus 40 ua
iic vdda c {i1}
iic2 vdda col2 {i2}
iic3 vdda col3 {i3}
iid vdda d {i1*i2/i3}
ima ma 0 {0.9*i1+40u}
imb mb 0 {0.9*i1*i2/i3+40u}

* c and d at the loop budget's largest capacitance, the ota's gates and the mirror's drains
cc c 0 0.5p
cd d 0 0.5p

* tian probes between each collector node and its follower's gate
vta ga col2 dc 0 ac {vinja}
ita 0 col2 dc 0 ac {iinja}
vtb gb col3 dc 0 ac {vinjb}
itb 0 col3 dc 0 ac {iinjb}
.ends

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

      * gate side positive, current into the collector node, as in the whole-circuit bench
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
