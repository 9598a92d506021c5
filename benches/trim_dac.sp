* mdiv_trim alone: differential output current at every code, trima and trimb held at the load's gate voltage
.include $ROOT/cells/mdiv_trim.spice
.param code=0 cen=0
.option method=gear reltol=1e-6 abstol=1e-14

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* pb as the ota's tail reference makes it: 2.5 ua from the bias mirror into one 2u/2u unit
ibias vdda nb 10u
xb0 nb nb 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbpb pb nb 0 0 sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbpp pb pb vdda vdda sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* trima and trimb held at the gate voltage of the first-stage load, a copy of one load device at 10 ua;
* in the ota trima sits at trimb, so the steering pairs see the same drain voltage on either side
iload 0 vl 10u
xload vl vl 0 0 sg13_hv_nmos w=8u l=8u ng=2 as=2.4p ad=2.4p ps=18u pd=18u
eload hold 0 vl 0 1
vta trima hold 0
vtb trimb hold 0

* logic levels at vddl; a low tn steers its bit to trima, a low cenn the centring unit
vtn0 tn0 0 {vddl*(1-code+2*floor(code/2))}
vtn1 tn1 0 {vddl*(1-floor(code/2)+2*floor(code/4))}
vtn2 tn2 0 {vddl*(1-floor(code/4)+2*floor(code/8))}
vtn3 tn3 0 {vddl*(1-floor(code/8)+2*floor(code/16))}
vtn4 tn4 0 {vddl*(1-floor(code/16)+2*floor(code/32))}
vtn5 tn5 0 {vddl*(1-floor(code/32))}
vcen cenn 0 {vddl*(1-cen)}
vcal caln 0 {vddl}
vclk clkn 0 {vddl}

xdut vdda vddl 0 pb trima trimb tn0 tn1 tn2 tn3 tn4 tn5 cenn caln clkn calh calhb lclk mdiv_trim

.control
set num_threads=1
set nonmonotonic = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code=$code
  reset
  op
  let out = 1e9*(i(vta) - i(vtb))
  echo "code $code out_na = $&out"
  if $code = 0
    set first = "$&out"
    set step_max = -1e6
    set step_min = 1e6
  else
    let step = out - $previous
    if step gt $step_max
      set step_max = "$&step"
    end
    if step lt $step_min
      set step_min = "$&step"
    end
    if step le 0
      let count = $nonmonotonic + 1
      set nonmonotonic = "$&count"
    end
  end
  if $code = 32
    set middle = "$&out"
  end
  set previous = "$&out"
end

* the least step of one code is one lsb; the centring unit at the mid code should add half of it
alterparam code=32
alterparam cen=1
reset
op
let centred = 1e9*(i(vta) - i(vtb))
let lsb = ($previous - $first)/63
let dnl_high = abs($step_max - lsb)/lsb
let dnl_low = abs($step_min - lsb)/lsb
let dnl = dnl_high
if dnl_low gt dnl_high
  let dnl = dnl_low
end
let centre = (centred - $middle)/lsb
let span_low = ($middle - $first)/lsb
let span_high = ($previous - $middle)/lsb
let load_v = v(vl)
let pb_v = v(pb)
echo "lsb_na = $&lsb"
echo "load_v = $&load_v"
echo "pb_v = $&pb_v"
echo "span_low_lsb = $&span_low"
echo "span_high_lsb = $&span_high"
echo "centre_step_lsb = $&centre"
echo "nonmonotonic_steps = $nonmonotonic"
echo "dnl_max_lsb = $&dnl"
.endc
.end
