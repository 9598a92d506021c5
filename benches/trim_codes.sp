* mdiv trim range at every code: input-referred offset v(d) - v(c), core on the reference, loop closed
.include $ROOT/benches/core.sp
* rshunt: the switched-off reference copies leave nodes that only off devices touch
* gmin and abstol as in benches/harness.sp: with the defaults the operating point at code 49 failed at typical
.option method=gear reltol=1e-5 rshunt=1e12 gmin=1e-11 abstol=1e-11
.param code=32

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
xc vdda vddl p1 p2 p3 core code={code} cen=0 cal=1

.control
set num_threads=1
* each line: code offset_mv
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code=$code
  reset
  op
  let offset = 1e3*(v(xc.xa.d) - v(xc.xa.c))
  echo "code $code $&offset"
  if $code = 0
    set low = "$&offset"
  end
  if $code = 32
    set mid = "$&offset"
  end
  if $code = 63
    set high = "$&offset"
  end
end

* the ends about the mid code, as the trim bench prints them
let span_low = abs($mid - $low)
let span_high = abs($high - $mid)
echo "span_low_mv = $&span_low"
echo "span_high_mv = $&span_high"
.endc
.end
