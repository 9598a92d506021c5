* two devices and a capacitor in a unit, the unit twice under the top
.subckt unit a b
xn a b 0 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=4u pd=4u $ 1 um2
xr a b 0 rppd w=0.5u l=8u
cw a 0 10f $ wire estimate, not a device
.ends

.subckt top a b c
x1 a b unit
X2 a b unit
xc a c cap_cmim w=10u
+ l=5u
xi c a vdd 0 sg13g2_inv_1
vprobe a c 0
.ends
