.subckt mdiv_analog VDDA VDDL VSS IIN1 IIN2 IIN3 IOUT IREF IBIAS CMP TN0 TN1 TN2 TN3 TN4 TN5 CENN CALN CLKN OUT G COL2 GA COL3 GB MB

xmirror VDDA VSS IIN1 IIN2 IIN3 IREF IBIAS C COL2 COL3 MA K KBIAS PB VCP CASG CALH CALHB mdiv_mirror
xquad VSS C D MA MB K2 K3 mdiv_quad
xfollow VSS MA MB COL2 COL3 GA GB FA FB K2 K3 CASG mdiv_follow
xota VDDA VSS C DO MB IOUT K PB IBIAS VCP CALH CALHB TRIMA TRIMB OUT G mdiv_ota
xcmp VDDA VDDL VSS K KBIAS LCLK CMP mdiv_cmp
xtrim VDDA VDDL VSS PB TRIMA TRIMB TN0 TN1 TN2 TN3 TN4 TN5 CENN CALN CLKN CALH CALHB LCLK mdiv_trim

* follower drain current probes, 0 V
vfa VDDA FA 0
vfb VDDA FB 0

* d from the ota's port edge, where its gate taps it, to the quad: 40 um of topmetal1 10 um wide
rwd DO D 0.07

* wire estimates between blocks, from the floorplan's distances at 0.12 ff/um
cwc C VSS 25f
cwd D VSS 5f
cwta TRIMA VSS 10f
cwtb TRIMB VSS 10f
cwg G VSS 40f
cwk K VSS 45f
cwcal CALH VSS 60f
cwcalb CALHB VSS 60f
cwlclk LCLK VSS 10f
cwma MA VSS 40f
cwmb MB VSS 40f
cwk2 K2 VSS 40f
cwk3 K3 VSS 40f
cwcol2 COL2 VSS 20f
cwcol3 COL3 VSS 20f
cwcmp CMP VSS 5f
.ends
