* one held-code point at in1, in2 and in3, included inside the control loops of the gain and
* transfer benches. a fresh operating point at each point: a dc sweep carried wrong solutions from
* one step to the next. reset comes before alter, since it reloads the sources as written
reset
alter ii1 dc = $&in1
alter ii2 dc = $&in2
alter ii3 dc = $&in3
op
if abs(i(v.xc.vm1)/in1 - 1) gt 0.1
  echo "Error: iin1 of $&in1 not applied"
end
if abs(i(v.xc.vm2)/in2 - 1) gt 0.1
  echo "Error: iin2 of $&in2 not applied"
end
if abs(i(v.xc.vm3)/in3 - 1) gt 0.1
  echo "Error: iin3 of $&in3 not applied"
end
let iout = i(v.xc.vmo)
let signed = 100*(iout*i(v.xc.vm3)/(i(v.xc.vm1)*i(v.xc.vm2)) - 1)
echo "point $&in1 $&in2 $&in3 $&iout $&signed"
