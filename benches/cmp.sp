* mdiv comparator: decisions on 50 nA at k, under 1/8 lsb at every corner, after full-scale steps
.include $ROOT/benches/cmp_setup.sp

* net current into k, m0o less the iref sink, changed 20 ns after each latch reset as the code moves
* decision n sees the value set before 1u + n*1u: +2u -d +d -d +d -2u +d -d +d +d -d -d
.param d=50n
ik 0 k pwl(0 2u 1.52u 2u 1.525u {-d} 2.52u {-d} 2.525u {d} 3.52u {d} 3.525u {-d}
+ 4.52u {-d} 4.525u {d} 5.52u {d} 5.525u -2u 6.52u -2u 6.525u {d} 7.52u {d} 7.525u {-d}
+ 8.52u {-d} 8.525u {d} 9.52u {d} 9.525u {d} 10.52u {d} 10.525u {-d} 11.52u {-d} 11.525u {-d})

.control
set num_threads=1
save v(lclk) v(cmp) v(vddl) v(vdda)
tran 1n 12.6u 0 2n
compose expected values 1 0 1 0 1 0 1 0 1 1 0 0
let count = length(expected)
let supply = v(vddl)[length(v(vddl)) - 1]
let half = v(vdda)[length(v(vdda)) - 1]/2
let wrong = 0
let delay_max = 0
let n = 0
while n < count
  let t_edge = 1u + n*1u
  let t_from = t_edge - 20n
  let t_to = t_edge + 100n
  meas tran t_rise when v(lclk)=$&half rise=1 from=$&t_from to=$&t_to
  let t_read = t_rise + 480n
  meas tran level find v(cmp) at=$&t_read
  let bit = -1
  if level gt 0.9*supply
    let bit = 1
  end
  if level lt 0.1*supply
    let bit = 0
  end
  if bit ne expected[n]
    let wrong = wrong + 1
  end
  if n gt 0
    if expected[n] ne expected[n - 1]
      let t_cross = t_read
      meas tran t_cross when v(cmp)=$&supply/2 cross=1 from=$&t_rise to=$&t_read
      let delay = t_cross - t_rise
      if delay gt delay_max
        let delay_max = delay
      end
    end
  end
  let want = expected[n]
  echo "decision $&n: cmp = $&level, expected $&want"
  let n = n + 1
end
let delay_ns = 1e9*delay_max
echo "wrong_decisions = $&wrong"
echo "decision_delay_ns = $&delay_ns"
.endc
.end
