* mdiv_ota open-loop gain from c to out, d held at ac ground by a large capacitor
.include $ROOT/cells/mdiv_ota.spice
.param iout=50u
* rshunt: without it newton lands on a nan in the bench diodes' self-heating at 200 ua, slow_cold, extracted,
* and the transient fallback then holds d on its 1 f capacitor; with 1 tohm the gain moves by under 0.01 db
.option method=gear reltol=1e-5 rshunt=1e12

vdda vdda 0 {vdd}

* bias as the input mirrors make it: 10 ua diode, 2.5 ua tail sink, pmos cascode gate
ibias vdda nb 10u
xb0 nb nb 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbpb pb nb 0 0 sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbn2 vcp nb 0 0 sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbvp vcp vcp vdda vdda sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* normal mode: m0o to iout, the k copy off
vcalh calh 0 0
vcalhb calhb 0 {vdd}

* m0 gate on the output as in the circuit
xdut vdda 0 c d mb iout k pb nb vcp calh calhb trima trimb out out mdiv_ota

* d4 as drawn, twelve units of four emitters, into mb; mb is the low-impedance base node that follower b holds
xd4a d d mb 0 npn13G2 Nx=4
xd4b d d mb 0 npn13G2 Nx=4
xd4c d d mb 0 npn13G2 Nx=4
xd4d d d mb 0 npn13G2 Nx=4
xd4e d d mb 0 npn13G2 Nx=4
xd4f d d mb 0 npn13G2 Nx=4
xd4g d d mb 0 npn13G2 Nx=4
xd4h d d mb 0 npn13G2 Nx=4
xd4i d d mb 0 npn13G2 Nx=4
xd4j d d mb 0 npn13G2 Nx=4
xd4k d d mb 0 npn13G2 Nx=4
xd4l d d mb 0 npn13G2 Nx=4
vmb mb 0 0.7

* the 1 f capacitor holds d at ac ground, so the loop through m0 closes at dc only
cd d 0 1

* c from a matched diode at the same current, with the ac input in series
iin vdda cx {iout}
xd1a cx cx mb 0 npn13G2 Nx=4
xd1b cx cx mb 0 npn13G2 Nx=4
xd1c cx cx mb 0 npn13G2 Nx=4
xd1d cx cx mb 0 npn13G2 Nx=4
xd1e cx cx mb 0 npn13G2 Nx=4
xd1f cx cx mb 0 npn13G2 Nx=4
xd1g cx cx mb 0 npn13G2 Nx=4
xd1h cx cx mb 0 npn13G2 Nx=4
xd1i cx cx mb 0 npn13G2 Nx=4
xd1j cx cx mb 0 npn13G2 Nx=4
xd1k cx cx mb 0 npn13G2 Nx=4
xd1l cx cx mb 0 npn13G2 Nx=4
vin c cx dc 0 ac 1

* iout into an nmos mirror input, k to ground through the comparator's resistor
xload iout iout 0 0 sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
rk k 0 150k

.control
set num_threads=1
let worst = 1000
foreach current 1.5u 50u 200u
  alterparam iout=$current
  reset
  op
  let vout = v(out)
  let imb = -1e6*i(vmb)
  echo "point $current: out_v = $&vout mb_ua = $&imb"
  ac dec 10 1 10k
  let gain = vdb(out) - vdb(c)
  meas ac gain_point find gain at=10
  echo "point $current: gain = $&gain_point"
  if gain_point lt worst
    let worst = gain_point
  end
end
echo "gain_db = $&worst"
.endc
.end
