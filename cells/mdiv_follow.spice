.subckt mdiv_follow VSS MA MB COL2 COL3 GA GB FA FB K2 K3 CASG

* collector cascodes hold vce of d2 and d3 near casg - vgs, below the 1.6 v rating
xca COL2 CASG K2 VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=6p ad=6p ps=41u pd=41u
xcb COL3 CASG K3 VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=6p ad=6p ps=41u pd=41u

* followers close the diode loops of d2 and d3
xfa FA GA MA VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=6p ad=6p ps=41u pd=41u
xfb FB GB MB VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=6p ad=6p ps=41u pd=41u

* follower loop compensation
* the mim across each follower's gate and source carries the loop past the follower's own
* pole, which the capacitance of C or D seen through d1 or d4 brings down to some 35 mhz;
* its bottom plate is on the gate, where the ground capacitance is wanted anyway
xcca COL2 VSS cap_cmim w=30u l=30u
xccb COL3 VSS cap_cmim w=30u l=30u
xcfa MA GA cap_cmim w=30u l=30u
xcfb MB GB cap_cmim w=30u l=30u
.ends
