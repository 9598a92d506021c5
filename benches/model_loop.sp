* mdiv model parameters: output loop crossover and phase margin by the tian method, at 100 ua and on the reference
.param i1=100u i2=100u i3=100u code=32 mbx=0 cen=1 cal=0
.include $ROOT/benches/tian_setup.sp

.control
set num_threads=1
* pins, then the reference
foreach mode 0 1
  if $mode = 1
    alterparam cal=1
    alterparam cen=0
  end
.include $ROOT/benches/tian_point.sp
  if $mode = 0
    echo "loop normal $&fc $&pm"
  else
    echo "loop reference $&fc $&pm"
  end
end
.endc
.end
