* input rectifier alone: zero crossing on a ramp at 0.75 ua/us, ten times the line's slope, and the sign's trip points
.include $ROOT/cells/mdiv_rect.spice
* the pair's gates start apart: from scratch some mismatch samples failed every stepping method
* and stopped with gp above gn, where no current keeps the gap
.nodeset v(pin)=1.4 v(xdut.gn)=2.2 v(xdut.gp)=1.2 v(xdut.mid)=1.6
.option method=gear reltol=1e-4 rshunt=1e12

vdda vdda 0 {vdd}
xdut vdda 0 pin out s ibias mdiv_rect
ib vdda ibias 10u
xbd ibias ibias 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* -6 to 6 ua from 2 to 18 us, back from 22 to 38 us; 5 pf at the pin, source included
iin 0 pin pwl(0 -6u 2u -6u 18u 6u 22u 6u 38u -6u 40u -6u)
cpin pin 0 5p
vo out 0 1.2

.control
set num_threads=1
save pin s vdda v.xdut.vfp#branch v.xdut.vfn#branch
tran 10n 40u 0 20n

* the input lost near zero is the part of ix that charges the pin instead of reaching a follower:
* the largest |ix - (pmos follower current - nmos follower current)| over each ramp
let ramp_up = -6e-6 + 0.75*(time - 2e-6)
let ramp_down = 6e-6 - 0.75*(time - 22e-6)
let conveyed = i(v.xdut.vfp) - i(v.xdut.vfn)
let lost_up = abs(ramp_up - conveyed)
let lost_down = abs(ramp_down - conveyed)
meas tran lost_up_max max lost_up from=2u to=18u
meas tran lost_down_max max lost_down from=22u to=38u
let lost_max_ua = 1e6*lost_up_max
if lost_down_max gt lost_up_max
  let lost_max_ua = 1e6*lost_down_max
end
echo "lost_max_ua = $&lost_max_ua"
meas tran pin_high max v(pin) from=2u to=38u
meas tran pin_low min v(pin) from=2u to=38u
let pin_swing_mv = 1e3*(pin_high - pin_low)
echo "pin_swing_mv = $&pin_swing_mv"

* sign trip points, as input current: s falls on the way up and rises on the way down
let s_half = v(s) - 0.5*v(vdda)
meas tran t_fall when s_half=0 fall=1
meas tran t_rise when s_half=0 rise=1
let s_fall_ua = -6 + 0.75*(t_fall - 2e-6)*1e6
let s_rise_ua = 6 - 0.75*(t_rise - 22e-6)*1e6
echo "s_fall_ua = $&s_fall_ua"
echo "s_rise_ua = $&s_rise_ua"

* s must change exactly twice, once on each ramp
let above = s_half gt 0
let last = length(above) - 1
let changes = abs(above[1,last] - above[0,last-1])
let s_edges = mean(changes)*last
echo "s_edges = $&s_edges"
.endc
.end
