* a small extracted block written for the reduction's tests: two fingers of one NMOS in both
* drain-source orders, a lone PMOS, a shorted dummy, two npn units and a wire capacitance
.subckt blk VDD VSS A B C E
X0 A G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X1 VSS G A VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X2 B G VDD VDD sg13_hv_pmos ad=1p pd=5u as=2p ps=9u w=4u l=1u pre_layout=0
X3 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=5u as=2p ps=9u w=4u l=1u pre_layout=0
X4 C C E VSS npn13g2 nx=4
X5 C C E VSS npn13g2 nx=4
X6 VSS VSS VSS VSS npn13g2 nx=4
Cw0 A B 1.5e-15
.ends blk
