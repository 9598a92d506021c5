.subckt mdiv_rect VDDA VSS PIN OUT S IBIAS

* bias from ibias
xb1 PB IBIAS VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb2 PB PB VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xb3 PS IBIAS VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xb4 PS PS VDDA VDDA sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=21u pd=21u

* pin level
xx1 VX PB VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xx2 VX VX VSS VSS sg13_hv_nmos w=0.5u l=9u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcx VX VSS cap_cmim w=10u l=10u

* amplifier
xa0 TS PB VDDA VDDA sg13_hv_pmos w=4u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa1 GP PA TS VDDA sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=21u pd=21u
xa2 DA VX TS VDDA sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=21u pd=21u
xa3 GP DA VSS VSS sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa4 DA DA VSS VSS sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* loop probe at the amplifier input, 0 v
vlp PA PIN 0

xrz GP CZ VSS rhigh w=0.5u l=36u
xcc CZ VSS cap_cmim w=54u l=54u

* follower gates apart
xir GN PS VDDA VDDA sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xrn GN GN MID VSS sg13_hv_nmos w=200u l=1u ng=20 as=60p ad=60p ps=420u pd=420u
xrp GP GP MID MID sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xcf GN GP cap_cmim w=30u l=30u

* followers
xfp FP GP PIN PIN sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xfn FN GN PIN VSS sg13_hv_nmos w=200u l=1u ng=20 as=60p ad=60p ps=420u pd=420u

* follower drain current probes, 0 v
vfp FP ND 0
vfn PD FN 0

* positive half, nmos inverting mirror
xnd ND ND VSS VSS sg13_hv_nmos w=320u l=6u ng=16 as=96p ad=96p ps=656u pd=656u
xnc NCS ND VSS VSS sg13_hv_nmos w=320u l=6u ng=16 as=96p ad=96p ps=656u pd=656u
xncc NCC VN NCS VSS sg13_hv_nmos w=160u l=2u ng=8 as=48p ad=48p ps=328u pd=328u
xnck PD VK NCC VSS sg13_hv_nmos w=160u l=2u ng=8 as=48p ad=48p ps=328u pd=328u

* second cascode gate about 0.6 v under vdda
xk1 VK VK VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xk2 VK NT VSS VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* nmos cascode gate from a replica at one fortieth
xr1 RH ND VSS VSS sg13_hv_nmos w=8u l=6u as=2.4p ad=2.4p ps=17u pd=17u
xr2 RH RH VDDA VDDA sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
xr3 VN RH VDDA VDDA sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
xr4 VN VN VN1 VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xr5 VN1 VN1 VSS VSS sg13_hv_nmos w=8u l=6u as=2.4p ad=2.4p ps=17u pd=17u
xr6 VN PS VDDA VDDA sg13_hv_pmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* standby through both mirrors, taken off again at out
xsb1 ND PS VDDA VDDA sg13_hv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xsb2 OUT NT VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* pmos output mirror
xpd PD PD VDDA VDDA sg13_hv_pmos w=400u l=4u ng=16 as=120p ad=120p ps=816u pd=816u
xpo POS PD VDDA VDDA sg13_hv_pmos w=400u l=4u ng=16 as=120p ad=120p ps=816u pd=816u
xpoc OUT VP POS VDDA sg13_hv_pmos w=200u l=2u ng=10 as=60p ad=60p ps=410u pd=410u

* pmos cascode gate from a replica at one fortieth
xq1 QH PD VDDA VDDA sg13_hv_pmos w=10u l=4u as=3p ad=3p ps=21u pd=21u
xq2 QH QH VSS VSS sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xq3 VP QH VSS VSS sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xq4 QP1 QP1 VDDA VDDA sg13_hv_pmos w=10u l=4u as=3p ad=3p ps=21u pd=21u
xq5 VP VP QP1 VDDA sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=11u pd=11u
xq6 VP NT VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* sign comparator: the negative half's copy against 1 ua, 0.5 ua once s is high
xcp CX PD VDDA VDDA sg13_hv_pmos w=10u l=4u as=3p ad=3p ps=21u pd=21u
xcn1 CX ND VSS VSS sg13_hv_nmos w=8u l=6u as=2.4p ad=2.4p ps=17u pd=17u
xcn2 CX ND VSS VSS sg13_hv_nmos w=8u l=6u as=2.4p ad=2.4p ps=17u pd=17u
xt1 NT PS VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xt2 NT NT VSS VSS sg13_hv_nmos w=10u l=2u as=3p ad=3p ps=21u pd=21u
xt3 CX NT VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xt4 TH NT VSS VSS sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xt5 CX SB TH VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* cx held near the inverter's threshold by followers around it
xia1 CA CX VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xia2 CA CX VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xfa1 VDDA CA CX VSS sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfa2 VSS CA CX VDDA sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output inverters
xib1 SX CA VDDA VDDA sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xib2 SX CA VSS VSS sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xic1 SB SX VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xic2 SB SX VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xid1 S SB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xid2 S SB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
