.subckt mdiv_ota VDDA VSS C D MB IOUT K PB NB VCP CALH CALHB TRIMA TRIMB OUT G

* tail reference, one unit at 2.5 ua sunk by the bias
xpb PB PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* tail, eight units; the trim dac copies the same unit
xt1 TS PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt2 TS PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt3 TS PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt4 TS PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt5 TS PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt6 TS PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt7 TS PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt8 TS PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* input pair, well on the common source for headroom at 1.6 v common mode
* d drives the side of the first-stage output, so the loop through m0 and d4 is negative
xpc TRIMB C TS TS sg13_hv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u
xpd TRIMA D TS TS sg13_hv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u

* first-stage load, long so that its threshold mismatch reaches the input at about 0.8 mv
* trima is the output side, a set trim bit raises iout
xnl1 TRIMB TRIMB VSS VSS sg13_hv_nmos w=8u l=8u ng=2 as=2.4p ad=2.4p ps=18u pd=18u
xnl2 TRIMA TRIMB VSS VSS sg13_hv_nmos w=8u l=8u ng=2 as=2.4p ad=2.4p ps=18u pd=18u

* second stage, a 60 ua load; xn2 (w/l 6 at 60 ua) runs at the first-stage load's current density
* (w/l 1 at 10 ua), so trima sits at trimb; l = 4 um keeps its gate capacitance on trima small,
* which moves the second pole up: 46 degrees of loop margin at 1.5 ua, fast_hot, with 40 ua and l = 8 um
* the limiter caps the pull-down near 120 ua, so the current clamp never fights an unbounded stage
xn2 OUT TRIMA SN2 VSS sg13_hv_nmos w=24u l=4u ng=6 as=7.2p ad=7.2p ps=54u pd=54u
xn2l SN2 NB VSS VSS sg13_hv_nmos w=48u l=2u ng=12 as=14.4p ad=14.4p ps=108u pd=108u
* the load has its own reference at one eighth of the tail unit's current density: out sits only
* 0.33 v below vdda at iout = 1.5 ua, fast_hot, where 2u/2u units (vdsat 0.35 v) left saturation
xsl PL NB VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpl PL PL VDDA VDDA sg13_hv_pmos w=16u l=2u as=4.8p ad=4.8p ps=34u pd=34u
xp2 OUT PL VDDA VDDA sg13_hv_pmos w=384u l=2u ng=24 as=115.2p ad=115.2p ps=792u pd=792u

* miller compensation; rz trades loop margin at 1.5 ua, fast_hot, against trim settling at 50 ua,
* slow_cold (loop and settle benches): 50 squares gave 55 degrees and 0.03 code, 70 squares
* 63 degrees and 0.11 code against the 1/8 code allowed
xrz OUT CZ VSS rppd w=1u l=60u
* the mim's bottom plate, with its substrate capacitance, sits on cz rather than on trima
xcc TRIMA CZ cap_cmim w=36u l=36u

* current clamp: a 1/29 replica of m0 passes 10 ua at about 290 ua, the excess times 10 lifts out
* a gain of 20 made the clamp loop ring at 20 mhz at slow_cold, because it closes on the gate node alone
xcp CY OUT VDDA VDDA sg13_hv_pmos w=7u l=1u as=2.1p ad=2.1p ps=15u pd=15u
xcs CY NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcy CY CY VSS VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcm CZ2 CY VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=41u pd=41u
xcz CZ2 CZ2 VDDA VDDA sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xco OUT CZ2 VDDA VDDA sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* m0 into d4, m0s at 0.9 into the mb sink, m0o to iout or k; one cascode gate keeps their drains equal
xm0 S0 G VDDA VDDA sg13_hv_pmos w=200u l=1u ng=10 as=60p ad=60p ps=410u pd=410u
xm0c D VCP S0 VDDA sg13_hv_pmos w=100u l=0.5u ng=5 as=30p ad=30p ps=210u pd=210u
xms SS G VDDA VDDA sg13_hv_pmos w=180u l=1u ng=9 as=54p ad=54p ps=370u pd=370u
xmsc SM VCP SS VDDA sg13_hv_pmos w=90u l=0.5u ng=5 as=27p ad=27p ps=190u pd=190u
xmo SO G VDDA VDDA sg13_hv_pmos w=200u l=1u ng=10 as=60p ad=60p ps=410u pd=410u
xmoc IOUT GIO SO VDDA sg13_hv_pmos w=100u l=0.5u ng=5 as=30p ad=30p ps=210u pd=210u
xmok K GKO SO VDDA sg13_hv_pmos w=100u l=0.5u ng=5 as=30p ad=30p ps=210u pd=210u

* cascode gates as the iout and k switches
xgio1 GIO CALH VCP VDDA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgio2 GIO CALHB VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgko1 GKO CALHB VCP VDDA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgko2 GKO CALH VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* mb sink: m0s copy plus 40 ua so follower b keeps at least 10 ua
xns1 SM SM VSS VSS sg13_hv_nmos w=100u l=1u ng=5 as=30p ad=30p ps=210u pd=210u
xns2 MB SM VSS VSS sg13_hv_nmos w=100u l=1u ng=5 as=30p ad=30p ps=210u pd=210u
xnf1 MB NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnf2 MB NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnf3 MB NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnf4 MB NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* upper clamp: a full-size replica of m0 at about 30 na sets the highest gate voltage, so m0 restarts
* from just below conduction when iin1 returns; xuc passes under 3 na at iout = 1.5 ua
xur U1 U1 VDDA VDDA sg13_hv_pmos w=200u l=1u ng=10 as=60p ad=60p ps=410u pd=410u
xur2 U2 U2 U1 VDDA sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xurs U2 NB VSS VSS sg13_hv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xuc VSS U2 OUT VDDA sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=84u pd=84u

* tail gate held against vdda
xcpb PB VDDA cap_cmim w=20u l=20u
.ends
