.subckt mdiv_mirror VDDA VSS IIN1 IIN2 IIN3 IREF IBIAS C COL2 COL3 MA K KBIAS PB VCP CASG CALH CALHB

* bias reference, 10 ua into ibias sets the nmos unit
xb0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbpb PB IBIAS VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbn1 BP IBIAS VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbp0 BP BP VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* nmos cascode gate, w/l of 0.5 gives about vgs plus 0.55 v
xbp1 VCN BP VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbvn VCN VCN VSS VSS sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* pmos cascode gate, one tail unit at 10 ua sits about 1.45 v below vdda
xbn2 VCP IBIAS VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbvp VCP VCP VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* quad cascode gate, two vgs keep vce of d2 and d3 near 0.7 v and the cascodes saturated
xbp2 CASG BP VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbcg CASG CASG CGB VSS sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbcq CGB CGB VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=41u pd=41u

* comparator reference current, on during calibration only
xbp3 KB1 BP VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbks KBIAS CALHB KB1 VDDA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* channel 1: pin switch and dump, input diode, conversion, source into c
xs11 IIN1 CALHB X1 VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=41u pd=41u
xs12 IIN1 CALH Y1 VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=41u pd=41u
xd1 Y1 Y1 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xm11 X1 X1 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xm12 B1 X1 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xc12 Z1 VN1 B1 VSS sg13_hv_nmos w=80u l=2u ng=8 as=24p ad=24p ps=161u pd=161u
xq11 Z1 Z1 VDDA VDDA sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xq12 F1 Z1 VDDA VDDA sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xp12 C VP1 F1 VDDA sg13_hv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=210u pd=210u

* channel 1 cascode gates, from a replica at one tenth of the current: the pmos diode over its
* cascode gives vp1 and the nmos diode under its cascode gives vn1, so each copy holds the vds
* of its diode from 5 to 200 ua. it is fed forward from x1 and needs no start-up. the nmos
* cascodes are 2 um long, since their dibl between 2 v and a diode's vds sets what is left
xr11 VP1 X1 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xr12 H1 H1 VDDA VDDA sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
xr13 VP1 VP1 H1 VDDA sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xr14 VN1 H1 VDDA VDDA sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
xr15 VN1 VN1 R1 VSS sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=17u pd=17u
xr16 R1 R1 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* rough sink at ma: 0.9 of iin1 plus 40 ua, so follower a carries 20 to 40 ua
xm13 MA X1 VSS VSS sg13_hv_nmos w=36u l=2u ng=4 as=11p ad=11p ps=73u pd=73u
xfa1 MA IBIAS VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xfa2 MA IBIAS VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xfa3 MA IBIAS VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xfa4 MA IBIAS VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* channel 2, source into col2
xs21 IIN2 CALHB X2 VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=41u pd=41u
xs22 IIN2 CALH Y2 VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=41u pd=41u
xd2 Y2 Y2 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xm21 X2 X2 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xm22 B2 X2 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xc22 Z2 VN2 B2 VSS sg13_hv_nmos w=80u l=2u ng=8 as=24p ad=24p ps=161u pd=161u
xq21 Z2 Z2 VDDA VDDA sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xq22 F2 Z2 VDDA VDDA sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xp22 COL2 VP2 F2 VDDA sg13_hv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=210u pd=210u

* channel 2 cascode gates
xr21 VP2 X2 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xr22 H2 H2 VDDA VDDA sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
xr23 VP2 VP2 H2 VDDA sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xr24 VN2 H2 VDDA VDDA sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
xr25 VN2 VN2 R2 VSS sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=17u pd=17u
xr26 R2 R2 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* channel 3, source into col3
xs31 IIN3 CALHB X3 VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=41u pd=41u
xs32 IIN3 CALH Y3 VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=41u pd=41u
xd3 Y3 Y3 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xm31 X3 X3 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xm32 B3 X3 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81u pd=81u
xc32 Z3 VN3 B3 VSS sg13_hv_nmos w=80u l=2u ng=8 as=24p ad=24p ps=161u pd=161u
xq31 Z3 Z3 VDDA VDDA sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xq32 F3 Z3 VDDA VDDA sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=210u pd=210u
xp32 COL3 VP3 F3 VDDA sg13_hv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=210u pd=210u

* channel 3 cascode gates
xr31 VP3 X3 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xr32 H3 H3 VDDA VDDA sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
xr33 VP3 VP3 H3 VDDA sg13_hv_pmos w=10u l=0.5u as=3p ad=3p ps=21u pd=21u
xr34 VN3 H3 VDDA VDDA sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=21u pd=21u
xr35 VN3 VN3 R3 VSS sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=17u pd=17u
xr36 R3 R3 VSS VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* reference channel. xmr, xmk, xmv and xqr, xqr1 to xqr3 are uncalibrated copies, drawn as an
* nmos and a pmos matched group of 720 um2 a device at w/l 10 (gm/id about 6 nmos, 3 pmos at
* 50 ua); at 360 um2 the k sink's copy error set the worst mismatch sample at every corner.
* each has four fingers of 21.25 um, drawn as two units of two fingers mirrored about its group's middle
xcr IREF VCN AR VSS sg13_hv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=161u pd=161u
xmr AR IREF VSS VSS sg13_hv_nmos w=85u l=8.5u ng=4 as=25.5p ad=25.5p ps=171u pd=171u

* reference cascodes switch: vcn during calibration, vss after
xgk1 GK CALH VCN VSS sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgk2 GK CALHB VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* iref sink at k
xmk BK IREF VSS VSS sg13_hv_nmos w=85u l=8.5u ng=4 as=25.5p ad=25.5p ps=171u pd=171u
xck K GK BK VSS sg13_hv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=161u pd=161u

* iref conversion to pmos, pulled off after calibration
xmv BV IREF VSS VSS sg13_hv_nmos w=85u l=8.5u ng=4 as=25.5p ad=25.5p ps=171u pd=171u
xcv ZR GK BV VSS sg13_hv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=161u pd=161u
xqr ER ZR VDDA VDDA sg13_hv_pmos w=85u l=8.5u ng=4 as=25.5p ad=25.5p ps=171u pd=171u
xpr ZR VCP ER VDDA sg13_hv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=210u pd=210u
xoff ZR CALH VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* iref copies into the three input diodes
xqr1 ER1 ZR VDDA VDDA sg13_hv_pmos w=85u l=8.5u ng=4 as=25.5p ad=25.5p ps=171u pd=171u
xpr1 X1 VCP ER1 VDDA sg13_hv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=210u pd=210u
xqr2 ER2 ZR VDDA VDDA sg13_hv_pmos w=85u l=8.5u ng=4 as=25.5p ad=25.5p ps=171u pd=171u
xpr2 X2 VCP ER2 VDDA sg13_hv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=210u pd=210u
xqr3 ER3 ZR VDDA VDDA sg13_hv_pmos w=85u l=8.5u ng=4 as=25.5p ad=25.5p ps=171u pd=171u
xpr3 X3 VCP ER3 VDDA sg13_hv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=210u pd=210u

.ends
