* mdiv output step at iout near 200 ua: iin1 150 to 200 ua and back, iin2 = iin3 = 17 ua, mid code
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
* gmin and abstol as in benches/harness.sp, which this deck does not include
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11 abstol=1e-11

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xc vdda vddl p1 p2 p3 core i1=0 i2=17u i3=17u code=32 cen=1 cal=0
ii1 0 p1 pwl(0 150u 1u 150u 1.01u 200u 4u 200u 4.01u 150u)

.control
set num_threads=1
save v.xc.vmo#branch
tran 2n 7u 0 2n
let iout = i(v.xc.vmo)
meas tran high avg iout from=3.5u to=4u
meas tran low avg iout from=6.5u to=7u
meas tran peak max iout from=1u to=4u
meas tran dip min iout from=4u to=7u
let band = 0.01*(high - low)
let overshoot_up = 100*(peak - high)/(high - low)
let overshoot_down = 100*(low - dip)/(high - low)
let level_up = high - band
let level_down = low + band
meas tran settle_up when iout=$&level_up rise=last from=1u to=4u
meas tran settle_down when iout=$&level_down fall=last from=4u to=7u
let settle_up_ns = 1e9*(settle_up - 1u)
let settle_down_ns = 1e9*(settle_down - 4u)
echo "overshoot_up_pct = $&overshoot_up"
echo "overshoot_down_pct = $&overshoot_down"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
.endc
.end
