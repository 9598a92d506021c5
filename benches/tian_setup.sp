* two copies of the core for the tian method, one with voltage and one with current injection
* at the m0 gate. included by the loop bench and the model's loop run, which set the parameters
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
.option method=gear reltol=1e-5 rshunt=1e12

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xa vdda vddl a1 a2 a3 core i1={i1} i2={i2} i3={i3} code={code} cen={cen} cal={cal} mbx={mbx} vinj=1
xb vdda vddl b1 b2 b3 core i1={i1} i2={i2} i3={i3} code={code} cen={cen} cal={cal} mbx={mbx} iinj=1
