.subckt mdiv_quad VSS C D MA MB K2 K3

* each diode is 12 units of Nx=4 (48 emitters) because the kit draws its 10% area
* mismatch per instance whatever Nx, so the unit count sets the quad's offset
* drawn by layout/mdiv_quad.py: one diode a row, rows d1 d3 d4 d2 d2 d4 d3 d1 between
* two dummy rows, six units a row between two end dummies

* d1, iin1 diode, c and b at C
xd1_01 C C MA VSS npn13G2 Nx=4
xd1_02 C C MA VSS npn13G2 Nx=4
xd1_03 C C MA VSS npn13G2 Nx=4
xd1_04 C C MA VSS npn13G2 Nx=4
xd1_05 C C MA VSS npn13G2 Nx=4
xd1_06 C C MA VSS npn13G2 Nx=4
xd1_07 C C MA VSS npn13G2 Nx=4
xd1_08 C C MA VSS npn13G2 Nx=4
xd1_09 C C MA VSS npn13G2 Nx=4
xd1_10 C C MA VSS npn13G2 Nx=4
xd1_11 C C MA VSS npn13G2 Nx=4
xd1_12 C C MA VSS npn13G2 Nx=4

* d2, iin2 diode, collector to the follower a loop
xd2_01 K2 MA VSS VSS npn13G2 Nx=4
xd2_02 K2 MA VSS VSS npn13G2 Nx=4
xd2_03 K2 MA VSS VSS npn13G2 Nx=4
xd2_04 K2 MA VSS VSS npn13G2 Nx=4
xd2_05 K2 MA VSS VSS npn13G2 Nx=4
xd2_06 K2 MA VSS VSS npn13G2 Nx=4
xd2_07 K2 MA VSS VSS npn13G2 Nx=4
xd2_08 K2 MA VSS VSS npn13G2 Nx=4
xd2_09 K2 MA VSS VSS npn13G2 Nx=4
xd2_10 K2 MA VSS VSS npn13G2 Nx=4
xd2_11 K2 MA VSS VSS npn13G2 Nx=4
xd2_12 K2 MA VSS VSS npn13G2 Nx=4

* d3, iin3 diode, collector to the follower b loop
xd3_01 K3 MB VSS VSS npn13G2 Nx=4
xd3_02 K3 MB VSS VSS npn13G2 Nx=4
xd3_03 K3 MB VSS VSS npn13G2 Nx=4
xd3_04 K3 MB VSS VSS npn13G2 Nx=4
xd3_05 K3 MB VSS VSS npn13G2 Nx=4
xd3_06 K3 MB VSS VSS npn13G2 Nx=4
xd3_07 K3 MB VSS VSS npn13G2 Nx=4
xd3_08 K3 MB VSS VSS npn13G2 Nx=4
xd3_09 K3 MB VSS VSS npn13G2 Nx=4
xd3_10 K3 MB VSS VSS npn13G2 Nx=4
xd3_11 K3 MB VSS VSS npn13G2 Nx=4
xd3_12 K3 MB VSS VSS npn13G2 Nx=4

* d4, iout diode, c and b at D
xd4_01 D D MB VSS npn13G2 Nx=4
xd4_02 D D MB VSS npn13G2 Nx=4
xd4_03 D D MB VSS npn13G2 Nx=4
xd4_04 D D MB VSS npn13G2 Nx=4
xd4_05 D D MB VSS npn13G2 Nx=4
xd4_06 D D MB VSS npn13G2 Nx=4
xd4_07 D D MB VSS npn13G2 Nx=4
xd4_08 D D MB VSS npn13G2 Nx=4
xd4_09 D D MB VSS npn13G2 Nx=4
xd4_10 D D MB VSS npn13G2 Nx=4
xd4_11 D D MB VSS npn13G2 Nx=4
xd4_12 D D MB VSS npn13G2 Nx=4

* dummies, every terminal on the substrate
xdm01 VSS VSS VSS VSS npn13G2 Nx=4
xdm02 VSS VSS VSS VSS npn13G2 Nx=4
xdm03 VSS VSS VSS VSS npn13G2 Nx=4
xdm04 VSS VSS VSS VSS npn13G2 Nx=4
xdm05 VSS VSS VSS VSS npn13G2 Nx=4
xdm06 VSS VSS VSS VSS npn13G2 Nx=4
xdm07 VSS VSS VSS VSS npn13G2 Nx=4
xdm08 VSS VSS VSS VSS npn13G2 Nx=4
xdm09 VSS VSS VSS VSS npn13G2 Nx=4
xdm10 VSS VSS VSS VSS npn13G2 Nx=4
xdm11 VSS VSS VSS VSS npn13G2 Nx=4
xdm12 VSS VSS VSS VSS npn13G2 Nx=4
xdm13 VSS VSS VSS VSS npn13G2 Nx=4
xdm14 VSS VSS VSS VSS npn13G2 Nx=4
xdm15 VSS VSS VSS VSS npn13G2 Nx=4
xdm16 VSS VSS VSS VSS npn13G2 Nx=4
xdm17 VSS VSS VSS VSS npn13G2 Nx=4
xdm18 VSS VSS VSS VSS npn13G2 Nx=4
xdm19 VSS VSS VSS VSS npn13G2 Nx=4
xdm20 VSS VSS VSS VSS npn13G2 Nx=4
xdm21 VSS VSS VSS VSS npn13G2 Nx=4
xdm22 VSS VSS VSS VSS npn13G2 Nx=4
xdm23 VSS VSS VSS VSS npn13G2 Nx=4
xdm24 VSS VSS VSS VSS npn13G2 Nx=4
xdm25 VSS VSS VSS VSS npn13G2 Nx=4
xdm26 VSS VSS VSS VSS npn13G2 Nx=4
xdm27 VSS VSS VSS VSS npn13G2 Nx=4
xdm28 VSS VSS VSS VSS npn13G2 Nx=4
xdm29 VSS VSS VSS VSS npn13G2 Nx=4
xdm30 VSS VSS VSS VSS npn13G2 Nx=4
xdm31 VSS VSS VSS VSS npn13G2 Nx=4
xdm32 VSS VSS VSS VSS npn13G2 Nx=4
.ends
