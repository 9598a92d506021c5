* analog core with static logic levels, for ac and dc benches
* the logic is replaced by kit inverters held at the code, cen and cal given as parameters
.include $ROOT/cells/mdiv_mirror.spice
.include $ROOT/cells/mdiv_quad.spice
.include $ROOT/cells/mdiv_follow.spice
.include $ROOT/cells/mdiv_ota.spice
.include $ROOT/cells/mdiv_cmp.spice
.include $ROOT/cells/mdiv_trim.spice
.include $ROOT/cells/mdiv_analog.spice

.subckt core vdda vddl n1 n2 n3 i1=100u i2=100u i3=100u code=32 code2=32 tstep=1 cen=0 cal=0 vinj=0 iinj=0 vinja=0 iinja=0 vinjb=0 iinjb=0 mbx=0

* input pins: 100 Mohm and 2 pF source impedance, current measured at the pin
ii1 0 n1 {i1}
ii2 0 n2 {i2}
ii3 0 n3 {i3}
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
ibias 0 ibias 10u

* iout into the next stage, an nmos mirror input
vmo iout no 0
xload no no 0 0 sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
cload no 0 1p

* static logic levels through kit inverters, as the logic drives them
* the code moves from code to code2 at tstep, with 5 ns edges
vb0 b0 0 pwl(0 {vddl*(code-2*floor(code/2))} {tstep} {vddl*(code-2*floor(code/2))} {tstep+5n} {vddl*(code2-2*floor(code2/2))})
vb1 b1 0 pwl(0 {vddl*(floor(code/2)-2*floor(code/4))} {tstep} {vddl*(floor(code/2)-2*floor(code/4))} {tstep+5n} {vddl*(floor(code2/2)-2*floor(code2/4))})
vb2 b2 0 pwl(0 {vddl*(floor(code/4)-2*floor(code/8))} {tstep} {vddl*(floor(code/4)-2*floor(code/8))} {tstep+5n} {vddl*(floor(code2/4)-2*floor(code2/8))})
vb3 b3 0 pwl(0 {vddl*(floor(code/8)-2*floor(code/16))} {tstep} {vddl*(floor(code/8)-2*floor(code/16))} {tstep+5n} {vddl*(floor(code2/8)-2*floor(code2/16))})
vb4 b4 0 pwl(0 {vddl*(floor(code/16)-2*floor(code/32))} {tstep} {vddl*(floor(code/16)-2*floor(code/32))} {tstep+5n} {vddl*(floor(code2/16)-2*floor(code2/32))})
vb5 b5 0 pwl(0 {vddl*floor(code/32)} {tstep} {vddl*floor(code/32)} {tstep+5n} {vddl*floor(code2/32)})
vcen bcen 0 {vddl*cen}
vcal bcal 0 {vddl*cal}
xi0 tn0 b0 vddl 0 sg13g2_inv_1
xi1 tn1 b1 vddl 0 sg13g2_inv_1
xi2 tn2 b2 vddl 0 sg13g2_inv_1
xi3 tn3 b3 vddl 0 sg13g2_inv_1
xi4 tn4 b4 vddl 0 sg13g2_inv_1
xi5 tn5 b5 vddl 0 sg13g2_inv_1
xic cenn bcen vddl 0 sg13g2_inv_1
xil caln bcal vddl 0 sg13g2_inv_1
xik clkn caln caln vddl 0 sg13g2_nor2_1

* the analog top with the m0 gate and the follower gates opened for loop probes
xa vdda vddl 0 iin1 iin2 iin3 iout iref ibias cmp tn0 tn1 tn2 tn3 tn4 tn5 cenn caln clkn out g col2 ga col3 gb mb mdiv_analog

* stands for an error of the m0s copy into mb
imbx mb 0 {mbx}

* tian probes: the m0 gate, follower a and follower b
vt g out dc 0 ac {vinj}
it 0 out dc 0 ac {iinj}
vta ga col2 dc 0 ac {vinja}
ita 0 col2 dc 0 ac {iinja}
vtb gb col3 dc 0 ac {vinjb}
itb 0 col3 dc 0 ac {iinjb}
.ends
