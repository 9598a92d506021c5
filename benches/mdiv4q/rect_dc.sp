* input rectifier alone: pin level, magnitude, through current and sign asymmetry from dc sweeps
.include $ROOT/cells/mdiv_rect.spice
.param vout=1.2
* the sweeps run down from +200 ua and start near a solution: from scratch at -200 ua, some
* mismatch samples failed every stepping method and stopped with gp above gn, where no current
* keeps the gap
.nodeset v(pin)=1.4 v(xdut.gn)=2.4 v(xdut.gp)=1.4 v(xdut.mid)=1.7 v(xdut.cz)=1.4 v(xdut.pd)={vdd-1}
+ v(xdut.vn)=1.0 v(xdut.vp)={vdd-2.45} v(xdut.ts)=2.47 v(xdut.da)=0.8 v(xdut.cx)=1.9 v(xdut.ca)=0.1
.option itl1=1000
* rshunt: the followers' gates and the replica pair float on nanoamperes near zero input
.option method=gear reltol=1e-6 rshunt=1e12

vdda vdda 0 {vdd}
xdut vdda 0 pin out s ibias mdiv_rect

* ibias as the core's bias diode makes it
ib vdda ibias 10u
xbd ibias ibias 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* signed input, positive into the pin; out into the core's input level
iin 0 pin 0
cpin pin 0 5p
vo out 0 {vout}

.control
set num_threads=1
let pin_low = 10
let pin_high = 0
let err_max = 0

* each out level over the whole range, the magnitude from 5 to 200 ua of each sign
foreach level 0.9 1.5
  alterparam vout = $level
  reset
  dc iin 200u -200u -5u
  let ix = 200e-6 - vector(81)*5e-6
  if minimum(v(pin)) lt pin_low
    let pin_low = minimum(v(pin))
  end
  if maximum(v(pin)) gt pin_high
    let pin_high = maximum(v(pin))
  end
  let used = abs(ix) ge 4.99e-6
  let err = used*abs(100*(i(vo)/(abs(ix) + 1e-12) - 1))
  let err_level = maximum(err)
  echo "out at $level v: magnitude error up to $&err_level %"
  if err_level gt err_max
    let err_max = err_level
  end
  destroy dc1
end
let pin_move_mv = 1e3*(pin_high - pin_low)
echo "pin_move_mv = $&pin_move_mv"
echo "magnitude_err_max_pct = $&err_max"

* through current and the two signs at 100 ua, out at the middle level; the zero point is taken
* within the sweep, since an operating point from scratch there failed gmin stepping in some
* mismatch samples and stopped with the pair's gates reversed
alterparam vout = 1.2
reset
dc iin 200u -200u -5u
let ip = i(v.xdut.vfp)
let in = i(v.xdut.vfn)
let through_na = 1e9*ip[40]
if in[40] gt ip[40]
  let through_na = 1e9*in[40]
end
echo "through_na = $&through_na"
let asymmetry_pct = 100*(i(vo)[20] - i(vo)[60])/100e-6
echo "asymmetry_pct = $&asymmetry_pct"
.endc
.end
