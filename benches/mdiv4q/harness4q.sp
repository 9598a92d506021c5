* four-quadrant harness: supplies, clock, controls, reference, bias, iout held at one level
* decks drive nx, ny, nz with current sources (positive into the pin) and set the reset release
.include $ROOT/cells/mdiv_mirror.spice
.include $ROOT/cells/mdiv_quad.spice
.include $ROOT/cells/mdiv_follow.spice
.include $ROOT/cells/mdiv_ota.spice
.include $ROOT/cells/mdiv_cmp.spice
.include $ROOT/cells/mdiv_trim.spice
.include $ROOT/cells/mdiv_analog.spice
.include $ROOT/cells/mdiv_logic.spice
.include $ROOT/cells/mdiv_rect.spice
.include $ROOT/cells/mdiv_steer.spice
.include $ROOT/cells/mdiv4q.spice

* solver settings, supplies, clock and controls as in the core's harness
.include $ROOT/benches/supplies.sp

* input pins: 100 Mohm and 2 pF source impedance, current measured at the pin
rx nx 0 100meg
ry ny 0 100meg
rz nz 0 100meg
cx nx 0 2p
cy ny 0 2p
cz nz 0 2p
vmx nx ix 0
vmy ny iy 0
vmz nz iz 0
iref 0 nref 50u
rref nref 0 100meg
vmr nref iref 0

* source compliance: a source can pull its pin neither far above its supply nor below ground
xkx vdda vdda nx vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xky vdda vdda ny vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xkz vdda vdda nz vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xkr vdda vdda nref vdda sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xlx 0 0 nx 0 sg13_hv_nmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xly 0 0 ny 0 sg13_hv_nmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
ibias 0 nbias 10u
rbias nbias 0 100meg
vmb nbias ibias 0

* iout into a held level inside its range, so that it can be sourced or sunk
vmo iout no 0
vout no 0 1.5
cload iout 0 1p

xdut vdda vddl 0 ix iy iz iout iref ibias clk rst_n cal_en done t0 t1 t2 t3 t4 t5 sx sy mdiv4q
cdone done 0 50f
ct0 t0 0 50f
ct1 t1 0 50f
ct2 t2 0 50f
ct3 t3 0 50f
ct4 t4 0 50f
ct5 t5 0 50f
csx sx 0 50f
csy sy 0 50f
