* mdiv trim range: input-referred offset at codes 0, 32 and 63, core on the reference
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
.option method=gear reltol=1e-5 rshunt=1e12
.param code=32

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xc vdda vddl p1 p2 p3 core code={code} cen=0 cal=1

.control
set num_threads=1
op
let vmid = v(xc.xa.d) - v(xc.xa.c)
set vmid = "$&vmid"
alterparam code=0
reset
op
let vlow = v(xc.xa.d) - v(xc.xa.c)
set vlow = "$&vlow"
alterparam code=63
reset
op
let vhigh = v(xc.xa.d) - v(xc.xa.c)
let span_low = 1e3*abs($vmid - $vlow)
let span_high = 1e3*abs(vhigh - $vmid)
echo "span_low_mv = $&span_low"
echo "span_high_mv = $&span_high"
let span = span_low
if span_high lt span
  let span = span_high
end
echo "span_mv = $&span"
.endc
.end
