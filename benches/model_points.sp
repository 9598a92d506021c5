* mdiv model comparison: the gain bench's points with the transistors' calibrated code held
* each point prints: point iin1 iin2 iin3 iout signed_error_pct
.include $ROOT/benches/held_setup.sp

.control
set num_threads=1
.include $ROOT/benches/gain_grid.sp
let pair = 0
while pair < length(iin3_list)
  let in3 = iin3_list[pair]
  let in2 = ratio_list[pair]*in3
  let pair = pair + 1
  let step = 0
  while step < length(iin1_list)
    let in1 = iin1_list[step]
    let step = step + 1
.include $ROOT/benches/held_point.sp
  end
end
.endc

.end
