* mdiv transfer curves: the found code held, iin1 from 1 to 200 ua at iin3 = 100 ua, iin2/iin3 0.3 to 1.0
* each point prints: point iin1 iin2 iin3 iout signed_error_pct
.include $ROOT/benches/held_setup.sp

.control
set num_threads=1
let worst = 0
let in3 = 100u
foreach iin2 30u 50u 70u 100u
  foreach iin1 1u 1.5u 2u 3u 5u 7u 10u 15u 20u 30u 50u 70u 100u 150u 200u
    let in1 = $iin1
    let in2 = $iin2
.include $ROOT/benches/held_point.sp
    if in1 ge 5u and abs(signed) gt worst
      let worst = abs(signed)
    end
  end
end
echo "err_cal_max_pct = $&worst"
.endc

.end
