* solver settings of every whole-circuit transient: with the defaults, mismatch sample 1 and thd at
* slow_cold stopped at a clock edge on an extracted quad unit, and with gmin alone cal stopped the same
* way at the ss_bcs crossing; each deck also holds its step to 5 ns
.option gmin=1e-11 abstol=1e-11

* supplies ramp from 0 v in 1 us through their board resistance
vdda vdda_s 0 pwl(0 0 1u {vdd})
rdda vdda_s vdda 1
vddl vddl_s 0 pwl(0 0 1u {vddl})
rddl vddl_s vddl 1

* clock and controls at vddl through 1 kohm, 5 ns edges, a clock period from 0.5 us repeated.
* each edge has a point every 0.5 ns so that a step never jumps across the logic's switching
* points: a step across them at -40 c failed to converge and could stall the run for good
vclk clk_s 0 pwl(0 0 0.5u 0
+ 500.5n {0.1*vddl} 501n {0.2*vddl} 501.5n {0.3*vddl} 502n {0.4*vddl} 502.5n {0.5*vddl}
+ 503n {0.6*vddl} 503.5n {0.7*vddl} 504n {0.8*vddl} 504.5n {0.9*vddl} 505n {vddl} 1u {vddl}
+ 1000.5n {0.9*vddl} 1001n {0.8*vddl} 1001.5n {0.7*vddl} 1002n {0.6*vddl} 1002.5n {0.5*vddl}
+ 1003n {0.4*vddl} 1003.5n {0.3*vddl} 1004n {0.2*vddl} 1004.5n {0.1*vddl} 1005n 0 1.5u 0) r=0.5u
rclk clk_s clk 1k
rrst rst_s rst_n 1k
rcal cal_s cal_en 1k
