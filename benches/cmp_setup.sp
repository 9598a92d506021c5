* comparator alone: supplies, bias, latch clock, k's own capacitance and the cmp load.
* included by the comparator bench and by the model's comparator run
.include $ROOT/cells/mdiv_cmp.spice
.option method=gear reltol=1e-4

vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 1

xcmp vdda vddl 0 k kbias lclk cmp mdiv_cmp

* comparator bias as the mirror's switched pmos copy gives it
ikb vdda kbias 10u
rkb vdda kbias 100meg

* latch clock from a vdda inverter as in the trim block, rising every 1 us from 1 us.
* each edge has a point every 0.5 ns, as the whole-circuit clock has
vclk clk 0 pwl(0 {vdd} 1u {vdd}
+ 1000.5n {0.9*vdd} 1001n {0.8*vdd} 1001.5n {0.7*vdd} 1002n {0.6*vdd} 1002.5n {0.5*vdd}
+ 1003n {0.4*vdd} 1003.5n {0.3*vdd} 1004n {0.2*vdd} 1004.5n {0.1*vdd} 1005n 0 1.5u 0
+ 1500.5n {0.1*vdd} 1501n {0.2*vdd} 1501.5n {0.3*vdd} 1502n {0.4*vdd} 1502.5n {0.5*vdd}
+ 1503n {0.6*vdd} 1503.5n {0.7*vdd} 1504n {0.8*vdd} 1504.5n {0.9*vdd} 1505n {vdd} 2u {vdd}) r=1u
xpclk lclk clk vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnclk lclk clk 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drains of m0o and the iref sink
ck k 0 0.2p

* one standard-cell input
xload cmpb cmp vddl 0 sg13g2_inv_1
