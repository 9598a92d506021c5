* mdiv output loop: phase margin at the m0 gate by the tian method
.param i1=1.5u i2=17u i3=17u code=32 mbx=0 cen=1 cal=0
.include $ROOT/benches/tian_setup.sp

.control
set num_threads=1
let pm_low = 180
let pm_high = 180
* 200 ua at iin3 of 5 ua is run again with the m0s copy 5% high and 5% low
foreach point 1 2 3 4 5 6 7
  if $point = 2
    alterparam i2=200u
    alterparam i3=200u
  end
  if $point = 3
    alterparam i1=200u
    alterparam i2=17u
    alterparam i3=17u
  end
  if $point = 4
    alterparam i2=5u
    alterparam i3=5u
  end
  if $point = 5
    alterparam i2=200u
    alterparam i3=200u
  end
  if $point = 6
    alterparam i2=5u
    alterparam i3=5u
    alterparam mbx=10u
  end
  if $point = 7
    alterparam mbx=-10u
  end
.include $ROOT/benches/tian_point.sp
  echo "point $point: fc = $&fc pm = $&pm"
  if $point lt 3
    if pm lt pm_low
      let pm_low = pm
    end
  else
    if pm lt pm_high
      let pm_high = pm
    end
  end
end
echo "pm_low_deg = $&pm_low"
echo "pm_high_deg = $&pm_high"
.endc
.end
