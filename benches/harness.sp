* whole-circuit harness: supplies, clock, controls, reference, bias, iout load
* decks drive n1, n2, n3 with current sources and set trel (reset release)
.include $ROOT/cells/mdiv_mirror.spice
.include $ROOT/cells/mdiv_quad.spice
.include $ROOT/cells/mdiv_follow.spice
.include $ROOT/cells/mdiv_ota.spice
.include $ROOT/cells/mdiv_cmp.spice
.include $ROOT/cells/mdiv_trim.spice
.include $ROOT/cells/mdiv_analog.spice
.include $ROOT/cells/mdiv_logic.spice
.include $ROOT/cells/mdiv.spice

.include $ROOT/benches/supplies.sp

* input pins: 100 Mohm and 2 pF source impedance, current measured at the pin
r1 n1 0 100meg
r2 n2 0 100meg
r3 n3 0 100meg
c1 n1 0 2p
c2 n2 0 2p
c3 n3 0 2p
vm1 n1 iin1 0
vm2 n2 iin2 0
vm3 n3 iin3 0
iref 0 nref 50u
rref nref 0 100meg
vmr nref iref 0

* source compliance: a source cannot pull its pin far above its own supply
xk1 vdda vdda n1 vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xk2 vdda vdda n2 vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xk3 vdda vdda n3 vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xkr vdda vdda nref vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
ibias 0 nbias 10u
rbias nbias 0 100meg
vmb nbias ibias 0

* iout into the next stage, an nmos mirror input
vmo iout no 0
xload no no 0 0 sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
cload no 0 1p

xdut vdda vddl 0 iin1 iin2 iin3 iout iref ibias clk rst_n cal_en done t0 t1 t2 t3 t4 t5 mdiv
cdone done 0 50f
ct0 t0 0 50f
ct1 t1 0 50f
ct2 t2 0 50f
ct3 t3 0 50f
ct4 t4 0 50f
ct5 t5 0 50f
