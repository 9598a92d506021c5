* mdiv model parameters: comparator threshold and r_k, the comparator alone
.include $ROOT/benches/cmp_setup.sp

* net current into k: +1 ua and -1 ua held for r_k, then a ramp from -50 na to 50 na over 25 decisions,
* within the 50 na that the comparator bench holds to
ik 0 k pwl(0 1u 2.52u 1u 2.525u -1u 3.52u -1u 3.525u -50n 28.52u 50n)

.control
set num_threads=1
save v(lclk) v(cmp) v(vddl) v(vdda) v(k) v(xcmp.kref)
tran 2n 29.6u 0 2n
meas tran vk_high find v(k) at=2.4u
meas tran vr_high find v(xcmp.kref) at=2.4u
meas tran vk_low find v(k) at=3.4u
meas tran vr_low find v(xcmp.kref) at=3.4u
let rk = ((vk_high - vr_high) - (vk_low - vr_low))/2u
echo "rk $&rk"
let supply = v(vddl)[length(v(vddl)) - 1]
let half = v(vdda)[length(v(vdda)) - 1]/2
let n = 1
while n le 29
  let t_edge = n*1u
  let t_from = t_edge - 20n
  let t_to = t_edge + 100n
  meas tran t_rise when v(lclk)=$&half rise=1 from=$&t_from to=$&t_to
  let t_read = t_rise + 480n
  meas tran level find v(cmp) at=$&t_read
  meas tran vk find v(k) at=$&t_rise
  meas tran vr find v(xcmp.kref) at=$&t_rise
  let bit = level/supply
  let vdiff = vk - vr
  echo "decision $&n $&bit $&vdiff"
  let n = n + 1
end
.endc
.end
