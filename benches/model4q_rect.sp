* mdiv4q model parameters: the rectifier alone, its magnitude at dc for each sign, then the line through zero
.include $ROOT/cells/mdiv_rect.spice
.option method=gear reltol=1e-5 rshunt=1e12
.param iin=0

vdda vdda 0 {vdd}

* the core's 10 ua bias diode
ibias 0 ibias 10u
xb0 ibias ibias 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* the line's own slope at 50 hz and 200 ua peak, 62.8 na/us, from +3 ua down to -3 ua and back
* the line sense source, 5 pf with its wiring; the model's input is the source's current
iin 0 src dc {iin} pwl(0 3u 20u 3u 115.5u -3u 125.5u -3u 221u 3u 231u 3u)
vms src pin 0
cpin pin 0 5p
xrect vdda 0 pin out s ibias mdiv_rect

* the core's input pin: pin switch and input diode of a channel
vmo out load 0
xsw load vdda diode 0 sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=41u pd=41u
xdi diode diode 0 0 sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u

.control
set num_threads=1

* magnitude for each sign at dc
foreach current 1u 5u 20u 50u 100u 200u -1u -5u -20u -50u -100u -200u
  alterparam iin=$current
  reset
  op
  let in = i(vms)
  let out = i(vmo)
  let vpin = v(pin)
  echo "rect $&in $&out $&vpin"
end

* the ramp, written every 20 ns
alterparam iin=3u
reset
tran 20n 231u 0 20n
linearize i(vms) i(vmo) v(s)
wrdata model4q_ramp.txt i(vms) i(vmo) v(s)
.endc
.end
