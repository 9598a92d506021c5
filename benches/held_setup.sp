* the core with the calibrated code held and the inputs on dc sources ii1 to ii3.
* included by the gain and transfer benches; the command bench writes the found code over code=32
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
.option method=gear reltol=1e-5 rshunt=1e12
.param code=32

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xc vdda vddl p1 p2 p3 core i1=0 i2=0 i3=0 code={code} cen=1 cal=0
ii1 0 p1 100u
ii2 0 p2 100u
ii3 0 p3 100u
