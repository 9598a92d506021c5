.subckt mdiv_quad VSS C D MA MB COL2 COL3 GA GB FA FB K2 K3 CASG

* d1, iin1 diode, c and b at C
xd1a C C MA VSS npn13G2 Nx=8
xd1b C C MA VSS npn13G2 Nx=8
xd1c C C MA VSS npn13G2 Nx=8
xd1d C C MA VSS npn13G2 Nx=8
xd1e C C MA VSS npn13G2 Nx=8
xd1f C C MA VSS npn13G2 Nx=8

* d2, iin2 diode through follower a
xd2a K2 MA VSS VSS npn13G2 Nx=8
xd2b K2 MA VSS VSS npn13G2 Nx=8
xd2c K2 MA VSS VSS npn13G2 Nx=8
xd2d K2 MA VSS VSS npn13G2 Nx=8
xd2e K2 MA VSS VSS npn13G2 Nx=8
xd2f K2 MA VSS VSS npn13G2 Nx=8

* d3, iin3 diode through follower b
xd3a K3 MB VSS VSS npn13G2 Nx=8
xd3b K3 MB VSS VSS npn13G2 Nx=8
xd3c K3 MB VSS VSS npn13G2 Nx=8
xd3d K3 MB VSS VSS npn13G2 Nx=8
xd3e K3 MB VSS VSS npn13G2 Nx=8
xd3f K3 MB VSS VSS npn13G2 Nx=8

* d4, iout diode, c and b at D
xd4a D D MB VSS npn13G2 Nx=8
xd4b D D MB VSS npn13G2 Nx=8
xd4c D D MB VSS npn13G2 Nx=8
xd4d D D MB VSS npn13G2 Nx=8
xd4e D D MB VSS npn13G2 Nx=8
xd4f D D MB VSS npn13G2 Nx=8

* collector cascodes hold vce of d2 and d3 near casg - vgs, below the 1.6 v rating
xca COL2 CASG K2 VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=6p ad=6p ps=41u pd=41u
xcb COL3 CASG K3 VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=6p ad=6p ps=41u pd=41u

* followers close the diode loops of d2 and d3
xfa FA GA MA VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=6p ad=6p ps=41u pd=41u
xfb FB GB MB VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=6p ad=6p ps=41u pd=41u

* collector compensation of the follower loops
xcca COL2 VSS cap_cmim w=20u l=20u
xccb COL3 VSS cap_cmim w=20u l=20u

* dummy ring
xdm01 VSS VSS VSS VSS npn13G2 Nx=8
xdm02 VSS VSS VSS VSS npn13G2 Nx=8
xdm03 VSS VSS VSS VSS npn13G2 Nx=8
xdm04 VSS VSS VSS VSS npn13G2 Nx=8
xdm05 VSS VSS VSS VSS npn13G2 Nx=8
xdm06 VSS VSS VSS VSS npn13G2 Nx=8
xdm07 VSS VSS VSS VSS npn13G2 Nx=8
xdm08 VSS VSS VSS VSS npn13G2 Nx=8
xdm09 VSS VSS VSS VSS npn13G2 Nx=8
xdm10 VSS VSS VSS VSS npn13G2 Nx=8
xdm11 VSS VSS VSS VSS npn13G2 Nx=8
xdm12 VSS VSS VSS VSS npn13G2 Nx=8
xdm13 VSS VSS VSS VSS npn13G2 Nx=8
xdm14 VSS VSS VSS VSS npn13G2 Nx=8
xdm15 VSS VSS VSS VSS npn13G2 Nx=8
xdm16 VSS VSS VSS VSS npn13G2 Nx=8
xdm17 VSS VSS VSS VSS npn13G2 Nx=8
xdm18 VSS VSS VSS VSS npn13G2 Nx=8
xdm19 VSS VSS VSS VSS npn13G2 Nx=8
xdm20 VSS VSS VSS VSS npn13G2 Nx=8

* wire estimates
cwc C VSS 60f
cwd D VSS 60f
cwma MA VSS 80f
cwmb MB VSS 80f
.ends
