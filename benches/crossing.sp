* mdiv4q zero crossing after calibration: ix ramped through zero at 0.75 ua/us, down and back up,
* with iy = 60 ua and iz = 100 ua
.include $ROOT/benches/harness4q.sp
.option method=gear reltol=1e-4 itl4=50 rshunt=1e12

vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl})
vcal cal_s 0 pwl(0 0 1u {vddl})

* +5 ua to -5 ua from 14 us, zero at 20.67 us; back from 34 us, zero at 40.67 us
iix 0 nx pwl(0 5u 14u 5u 27.333u -5u 34u -5u 47.333u 5u)
iiy 0 ny 60u
iiz 0 nz 100u

.control
set num_threads=1
save vmx#branch vmy#branch vmz#branch vmo#branch v.xdut.xrectx.vfp#branch v.xdut.xrectx.vfn#branch done
tran 20n 61u 0 5n
meas tran done_level find v(done) at=13u
let cal_done = done_level gt 0.6
echo "cal_done = $&cal_done"

* output against ix iy / iz in the 20 us after each crossing
let dev = abs(i(vmo) - i(vmx)*i(vmy)/i(vmz))
meas tran t_down when i(vmx)=0 fall=1 td=14u
meas tran t_up when i(vmx)=0 rise=1 td=34u
let end_down = t_down + 20u
let end_up = t_up + 20u
meas tran burst_down max dev from=$&t_down to=$&end_down
meas tran burst_up max dev from=$&t_up to=$&end_up
let burst = 1e6*burst_down
if burst_up gt burst_down
  let burst = 1e6*burst_up
end
echo "burst_ua = $&burst"

* input current that neither follower carries, over both ramps
let lost = abs(i(vmx) - (i(v.xdut.xrectx.vfp) - i(v.xdut.xrectx.vfn)))
meas tran lost_down max lost from=14u to=27.333u
meas tran lost_up max lost from=34u to=47.333u
let lost_max = 1e6*lost_down
if lost_up gt lost_down
  let lost_max = 1e6*lost_up
end
echo "lost_ua = $&lost_max"
.endc
.end
