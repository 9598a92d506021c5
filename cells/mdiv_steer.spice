.subckt mdiv_steer VDDA VDDL VSS IBIAS IN IOUT SX SY CAL_DONE

* cal_done up to vdda
xcdinv CDL CAL_DONE VDDL VSS sg13g2_inv_1
* pull-downs win against the pmos pair at vddl 1.08 V, ss, -40 C and vdda 3.6 V
xcda CDB CAL_DONE VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcdb CD CDL VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* long and narrow to stay weak against the pull-downs
xcpa CDB CD VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xcpb CD CDB VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* sign inverters
xsxp SXB SX VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u
xsxn SXB SX VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsyp SYB SY VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u
xsyn SYB SY VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* xnor of the signs, aoi22
xep1 E1 SX VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xep2 E1 SYB VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xep3 XN SXB E1 VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xep4 XN SY E1 VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xen1 XN SX E2 VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u
xen2 E2 SYB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u
xen3 XN SXB E3 VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u
xen4 E3 SY VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u

* p = xor while cal_done is high, else 0
xop1 E4 XN VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xop2 P CDB E4 VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xon1 P XN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xon2 P CDB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpip PN P VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xpin PN P VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u

* break before make: each path's switch turns on only once p and its delayed copy pd agree, so
* the two paths never conduct together. the switch drivers are weak on purpose: with 0.5 ns edges
* the switches' gate charge reached iout as a 500 ua spike
xdl1p PDN P VDDA VDDA sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdl1n PDN P VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xdlc PDN VSS cap_cmim w=10u l=10u
xdl2p PD PDN VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdl2n PD PDN VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* source path on: nor(p, pd)
xsop1 E5 P VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsop2 SON PD E5 VDDA sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xson1 SON P VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xson2 SON PD VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsoip SOFF SON VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsoin SOFF SON VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* sink path on: and(p, pd)
xskp1 SKN P VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xskp2 SKN PD VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xskn1 SKN P E6 VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xskn2 E6 PD VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=9u pd=9u
xskip SON2 SKN VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xskin SON2 SKN VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* source path, p = 0: about 0.1 V at 434 ua from iout = 1.2 V to vdda - 0.8 V
xswp IN SOFF IOUT VDDA sg13_hv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=161u pd=161u
xswn IN SON IOUT VSS sg13_hv_nmos w=40u l=1u ng=4 as=12p ad=12p ps=81u pd=81u

* sink path, p = 1; g stays under 1.5 V, so an nmos alone passes it
xsws IN SON2 G VSS sg13_hv_nmos w=40u l=1u ng=4 as=12p ad=12p ps=81u pd=81u

* sink kept alive while p = 0: 1.25 ua into g and the copy's current dumped into the vh stack, so
* that p can turn on at 1.5 ua without first charging some 12 pF of pair gates from ground, which
* took 2 us and then overshot by 90%. a dump to vdda left d3 1.8 V above iout, and its charge
* gave a 600 ua spike of a few ns at every turn-on
xka1 KA PBS VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=5u pd=5u
xka2 G P KA VDDA sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdump H1 SKN D3 VSS sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=5u pd=5u
* copy to iout, p = 1: 20 mV at 434 ua and iout = 1.2 V
xswo IOUT SON2 D3 VSS sg13_hv_nmos w=100u l=0.5u ng=10 as=30p ad=30p ps=201u pd=201u

* sink pair, one sign only: 1920 um2 each gives sigma(dvt) 0.16 mV from the kit's 7 mV um, and
* w/l 13 keeps gm/id near 5 at 100 ua, so that it costs under 0.1% of current
xmn1 A G VSS VSS sg13_hv_nmos w=160u l=12u ng=16 as=48p ad=48p ps=321u pd=321u
xmn2 B G VSS VSS sg13_hv_nmos w=160u l=12u ng=16 as=48p ad=48p ps=321u pd=321u

* cascodes, wide to stay near weak inversion: at 434 ua, fast_hot and iout = 1.2 V, xmc2 at half
* this width left saturation and its amplifier ran out of swing
xmc1 G VC1 A VSS sg13_hv_nmos w=400u l=2u ng=40 as=120p ad=120p ps=801u pd=801u
xmc2 M VC2 B VSS sg13_hv_nmos w=400u l=2u ng=40 as=120p ad=120p ps=801u pd=801u

* upper cascode takes the top of iout's swing: across xmc2 alone, 2.6 V drew 0.25% of impact
* ionization current at 1.5 ua, fast_hot. vh sits near 2.4 V there, so that m stays 0.35 V above
* b at 434 ua
xmc3 D3 VH M VSS sg13_hv_nmos w=200u l=2u ng=20 as=60p ad=60p ps=401u pd=401u
xt3 VH PBS VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=9u pd=9u
xh1 VH VH H1 VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=9u pd=9u
xh2 H1 H1 H2 VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=9u pd=9u
xh3 H2 H2 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=9u pd=9u

* drain level r: one vgs below g, at a current density some 200 times under the pair's at 1.5 ua,
* so a sits 0.11 to 0.17 V above ground there and follows the pair's vdsat up to 434 ua
xmr VDDA G R VSS sg13_hv_nmos w=200u l=1u ng=10 as=60p ad=60p ps=401u pd=401u
xir R IBIAS VSS VSS sg13_hv_nmos w=0.3u l=16u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* bias, 5 ua into the pmos reference and 2.5 ua a tail
xbn PBS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=5u pd=5u
xbp PBS PBS VDDA VDDA sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=17u pd=17u

* input level: a held at r through xmc1
* both amplifiers compare with r and drive equal cascodes at equal currents, so their systematic
* offsets cancel between a and b. the pair wells sit on vdda: their body effect lifts the tails,
* so the outputs still reach a + vgs at 434 ua
xt1 T1 PBS VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=9u pd=9u
xp1a D1 R T1 VDDA sg13_hv_pmos w=10u l=4u as=3p ad=3p ps=21u pd=21u
xp1b VC1 AS T1 VDDA sg13_hv_pmos w=10u l=4u as=3p ad=3p ps=21u pd=21u
xl1a D1 D1 VSS VSS sg13_hv_nmos w=4u l=8u as=1.2p ad=1.2p ps=9u pd=9u
xl1b VC1 D1 VSS VSS sg13_hv_nmos w=4u l=8u as=1.2p ad=1.2p ps=9u pd=9u
xcc1 VC1 VSS cap_cmim w=25u l=25u

* regulated cascode: b held at a through xmc2
xt2 T2 PBS VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=9u pd=9u
xp2a D2 R T2 VDDA sg13_hv_pmos w=10u l=4u as=3p ad=3p ps=21u pd=21u
xp2b VC2 BS T2 VDDA sg13_hv_pmos w=10u l=4u as=3p ad=3p ps=21u pd=21u
xl2a D2 D2 VSS VSS sg13_hv_nmos w=4u l=8u as=1.2p ad=1.2p ps=9u pd=9u
xl2b VC2 D2 VSS VSS sg13_hv_nmos w=4u l=8u as=1.2p ad=1.2p ps=9u pd=9u
xcc2 VC2 VSS cap_cmim w=25u l=25u

* loop probes for the steer bench, 0 V
vas AS A 0
vbs BS B 0
.ends
