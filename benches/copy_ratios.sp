* mdiv uncalibrated reference copies under mismatch: reset held with cal_en high, so the inputs
* take the reference, then each copy's current against the iref pin. device probes, so schematic only
.include $ROOT/benches/harness.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 0
vcal cal_s 0 pwl(0 0 1u {vddl})
ii1 0 n1 50u
ii2 0 n2 50u
ii3 0 n3 50u

.control
set num_threads=1
save vmr#branch @n.xdut.xanalog.xmirror.xqr1.nsg13_hv_pmos[ids] @n.xdut.xanalog.xmirror.xqr2.nsg13_hv_pmos[ids] @n.xdut.xanalog.xmirror.xqr3.nsg13_hv_pmos[ids] @n.xdut.xanalog.xmirror.xmk.nsg13_hv_nmos[ids]
tran 20n 4u 0 5n
let iref = abs(i(vmr))
let ratio1 = abs(@n.xdut.xanalog.xmirror.xqr1.nsg13_hv_pmos[ids])/iref
let ratio2 = abs(@n.xdut.xanalog.xmirror.xqr2.nsg13_hv_pmos[ids])/iref
let ratio3 = abs(@n.xdut.xanalog.xmirror.xqr3.nsg13_hv_pmos[ids])/iref
let ratiok = abs(@n.xdut.xanalog.xmirror.xmk.nsg13_hv_nmos[ids])/iref
meas tran copy_ratio_1 avg ratio1 from=3.5u to=4u
meas tran copy_ratio_2 avg ratio2 from=3.5u to=4u
meas tran copy_ratio_3 avg ratio3 from=3.5u to=4u
meas tran copy_ratio_k avg ratiok from=3.5u to=4u
.endc
.end
