* mdiv4q model parameters: the steering alone, iout against the core's current for p = 0 and p = 1
.include $ROOT/cells/mdiv_steer.spice
.option method=gear reltol=1e-5 rshunt=1e12

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
ibias 0 nb 10u
xb0 nb nb 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* iout held at 1.5 v, as in the variant's harness
vlevel level 0 1.5

* p = 0 and p = 1 beside each other, calibration done
i0 0 s0 100u
i1 0 s1 100u
vn0 s0 n0 0
vn1 s1 n1 0
vo0 o0 level 0
vo1 o1 level 0
x0 vdda vddl 0 nb n0 o0 0 0 vddl mdiv_steer
x1 vdda vddl 0 nb n1 o1 vdda 0 vddl mdiv_steer

.control
set num_threads=1
foreach current 1u 5u 20u 50u 100u 200u
  alter i0 dc = $current
  alter i1 dc = $current
  op
  echo "steer 0 $&i(vn0) $&i(vo0)"
  echo "steer 1 $&i(vn1) $&i(vo1)"
end
.endc
.end
