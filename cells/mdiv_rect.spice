.subckt mdiv_rect VDDA VSS PIN OUT S IBIAS

* bias from ibias, 2.5 ua into pb and 1.25 ua into ps
xb1 PB IBIAS VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb2 PB PB VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xb3 PS IBIAS VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xb4 PS PS VDDA VDDA sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=21u pd=21u

* pin level, a long diode at 1.25 ua: vx is 1.43 v at slow_cold and 1.32 v at fast_hot, inside
* the 1.25 to 1.65 v that both halves' headroom leaves at 200 ua
xx1 VX PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xx2 VX VX VSS VSS sg13_hv_nmos w=0.5u l=9u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcx VX VSS cap_cmim w=10u l=10u

* amplifier, 2.5 ua tail, pair in weak inversion
* the pair's wells are on vdda: the body effect lifts ts, so xa1 stays saturated with gp at 1.73 v
* for -200 ua at fast_hot, where the gap between the gates is smallest
xa0 TS PB VDDA VDDA sg13_hv_pmos w=4u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa1 GP PA TS VDDA sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=21u pd=21u
xa2 DA VX TS VDDA sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=21u pd=21u
xa3 GP DA VSS VSS sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa4 DA DA VSS VSS sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* loop probe at the amplifier input, 0 v
vlp PA PIN 0

* compensation; rz gives the amplifier a proportional gain of several over the crossing, where the
* loop is open, and trades the input lost there (fast_hot) against the margin at 5 ua (slow_cold).
* it is p+ poly: high-resistance poly loses a fifth of its value at 125 c, where the gain is wanted
xrz GP CZ VSS rppd w=0.5u l=260u
xcc CZ VSS cap_cmim w=44u l=44u

* follower gates apart: a replica pair of the followers' own sizes at about 5 na, so that each
* follower sits just below conduction and carries the same 5 na at zero input. the amplifier moves
* gn through xcf, against gn's own capacitance: on the falling ramp at fast_hot, 1.35 pf lost 0.80 ua
* at the pin and 3 pf 0.75 ua
xir GN PS VDDA VDDA sg13_hv_pmos w=0.3u l=30u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xrn GN GN MID VSS sg13_hv_nmos w=200u l=1u ng=20 as=60p ad=60p ps=420u pd=420u
xrp GP GP MID MID sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xcf GN GP cap_cmim w=45u l=45u

* start-up: while the pin sits far under vx, da falls and xs3 lifts gn. gn is otherwise charged by
* xir alone, and after a supply ramp the pair would take about a millisecond to open
xs1 K DA VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs2 K PS VDDA VDDA sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xs3 VDDA K GN VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* followers; the pmos well is on the pin, as in its replica. the nmos is twice as wide, so gn stays
* 0.4 v under vdda at -200 ua, slow_cold
xfp FP GP PIN PIN sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xfn FN GN PIN VSS sg13_hv_nmos w=200u l=1u ng=20 as=60p ad=60p ps=420u pd=420u

* follower drain current probes, 0 v
vfp FP ND 0
vfn PD FN 0

* positive half, nmos inverting mirror. it carries one sign only, so its mismatch is sized from
* the kit's cards: 1920 um2 a device, 0.18% sigma between the signs at 100 ua
xnd ND ND VSS VSS sg13_hv_nmos w=320u l=6u ng=16 as=96p ad=96p ps=656u pd=656u
xnc NCS ND VSS VSS sg13_hv_nmos w=320u l=6u ng=16 as=96p ad=96p ps=656u pd=656u
xncc NCC VN NCS VSS sg13_hv_nmos w=160u l=2u ng=8 as=48p ad=48p ps=328u pd=328u
* a second cascode halves the first one's vds: at 2.7 v its impact ionisation took 15 na from pd
* at 5 ua, fast_hot
xnck PD VK NCC VSS sg13_hv_nmos w=160u l=2u ng=8 as=48p ad=48p ps=328u pd=328u

* second cascode gate about 0.6 v under vdda
xk1 VK VK VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xk2 VK NT VSS VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* nmos cascode gate from a replica at one eightieth: the copy's vds follows the diode's vgs from 5
* to 200 ua, where a fixed gate left either the copy's cascode or the diode out of saturation at
* fast_hot. xr6 keeps 10 na in it at zero input
xr1 RH ND VSS VSS sg13_hv_nmos w=4u l=6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xr2 RH RH VDDA VDDA sg13_hv_pmos w=5u l=1u as=1.5p ad=1.5p ps=11u pd=11u
xr3 VN RH VDDA VDDA sg13_hv_pmos w=5u l=1u as=1.5p ad=1.5p ps=11u pd=11u
xr4 VN VN VN1 VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xr5 VN1 VN1 VSS VSS sg13_hv_nmos w=4u l=6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xr6 VN PS VDDA VDDA sg13_hv_pmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* standby of about 20 na through both mirrors, taken off again at out; it holds nd and pd near
* conduction while their half is off, so the output need not wait for them to charge from a rail
xsb1 ND PS VDDA VDDA sg13_hv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xsb2 OUT NT VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* pmos output mirror, w/l 100 for 1.1 v at 200 ua, slow_cold
xpd PD PD VDDA VDDA sg13_hv_pmos w=400u l=4u ng=16 as=120p ad=120p ps=816u pd=816u
xpo POS PD VDDA VDDA sg13_hv_pmos w=400u l=4u ng=16 as=120p ad=120p ps=816u pd=816u
xpoc OUT VP POS VDDA sg13_hv_pmos w=200u l=2u ng=10 as=60p ad=60p ps=410u pd=410u

* pmos cascode gate from a replica at one eightieth
xq1 QH PD VDDA VDDA sg13_hv_pmos w=5u l=4u as=1.5p ad=1.5p ps=11u pd=11u
xq2 QH QH VSS VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xq3 VP QH VSS VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xq4 QP1 QP1 VDDA VDDA sg13_hv_pmos w=5u l=4u as=1.5p ad=1.5p ps=11u pd=11u
xq5 VP VP QP1 VDDA sg13_hv_pmos w=2.5u l=2u as=0.75p ad=0.75p ps=6u pd=6u
xq6 VP NT VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* sign comparator: |i|/40 from pd less twice the positive half's 1/40 from nd, against 25 na
* (1 ua at the pin) while s is low and 12.5 na once it is high
xcp CX PD VDDA VDDA sg13_hv_pmos w=10u l=4u as=3p ad=3p ps=21u pd=21u
xcn1 CX ND VSS VSS sg13_hv_nmos w=8u l=6u as=2.4p ad=2.4p ps=17u pd=17u
xcn2 CX ND VSS VSS sg13_hv_nmos w=8u l=6u as=2.4p ad=2.4p ps=17u pd=17u
xt1 NT PS VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt2 NT NT VSS VSS sg13_hv_nmos w=10u l=2u as=3p ad=3p ps=21u pd=21u
xt3 CX NT VSS VSS sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* the switch sits under its source, away from cx: on cx its gate's edge kicked s back for 10 ns
* at fast_hot
xt4 CX NT TH VSS sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xt5 TH SB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* cx held near the inverter's threshold by followers around it, so nanoamperes swing ca at once;
* the inverter is long to keep its own current under 1 ua
xia1 CA CX VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xia2 CA CX VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xfa1 VDDA CA CX VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfa2 VSS CA CX VDDA sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output inverters; ca stops about a threshold from either rail, so xib1 is weak
xib1 SX CA VDDA VDDA sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xib2 SX CA VSS VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xic1 SB SX VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xic2 SB SX VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xid1 S SB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xid2 S SB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
