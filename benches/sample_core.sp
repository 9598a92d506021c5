* the held-code core of core.sp for one mismatch sample, swapped in for core.sp by benches/maps.sh.
* ngspice draws each device's mismatch in netlist order, so the kit devices before the analog top
* come as in harness.sp (the pin clamps, then the load) and the logic levels after it: the analog
* devices then draw the same values as in the whole-circuit benches with the same seed
.include $ROOT/cells/mdiv_mirror.spice
.include $ROOT/cells/mdiv_quad.spice
.include $ROOT/cells/mdiv_follow.spice
.include $ROOT/cells/mdiv_ota.spice
.include $ROOT/cells/mdiv_cmp.spice
.include $ROOT/cells/mdiv_trim.spice
.include $ROOT/cells/mdiv_analog.spice

.subckt core vdda vddl n1 n2 n3 i1=100u i2=100u i3=100u code=32 cen=0 cal=0

* input pins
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

* pin clamps of harness.sp, off at every point
xk1 vdda vdda n1 vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xk2 vdda vdda n2 vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xk3 vdda vdda n3 vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xkr vdda vdda nref vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
ibias 0 ibias 10u

* iout load
vmo iout no 0
xload no no 0 0 sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
cload no 0 1p

* analog top, loops closed as in the chip
xa vdda vddl 0 iin1 iin2 iin3 iout iref ibias cmp tn0 tn1 tn2 tn3 tn4 tn5 cenn caln clkn g g col2 col2 col3 col3 mb mdiv_analog

* static logic levels
vb0 b0 0 {vddl*(code-2*floor(code/2))}
vb1 b1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vddl*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vddl*floor(code/32)}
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
.ends
