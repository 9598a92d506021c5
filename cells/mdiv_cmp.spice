.subckt mdiv_cmp VDDA VDDL VSS K KBIAS LCLK CMP

* comparison resistor
XRK K KREF VSS rppd w=0.5u l=39.74u b=7 $ eight strips of 39.74 um with seven bends, 323 um in all: 164 kohm keeps r_k above 150 kohm at res_bcs and 125 C, r_k*c(k) near 37 ns

* bias from kbias
XMB KBIAS KBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 10 uA, low vov leaves headroom for the copies
XMT TAIL KBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 5 uA tail
XMS KREF KBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 5 uA, sets the follower gm
XMC PB KBIAS VSS VSS sg13_hv_nmos w=0.8u l=2u ng=1 as=0.3p ad=0.3p ps=2.36u pd=2.36u $ 2 uA, small to save supply current
XMPD PB PB VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ same l as its copy
XMPG VG PB VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ 2 uA into the level stack

* reference level
XMY VY VY VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ long l puts 2 uA near the zero-tc point, about 1.55 V
XMX VG VG VY VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ same density and source level as xmf, so kref follows vy
XMF VDDA VG KREF VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ weak inversion, about 10 kohm at kref so it adds little to r_k

* preamp
XM1 P1 K TAIL VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ weak inversion for gm, small gate on k; drawn as two 2u halves about the pair's centre
XM2 P2 KREF TAIL VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ matches xm1
XML1 P1 P1 VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ long l, low gm for a gain near 3; drawn as two 1u halves about the pair's centre
XML2 P2 P2 VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ matches xml1

* strongarm latch
XS0 S LCLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ half the input pair keeps the x nodes from outrunning o1, o2
XS1 X1 P1 S VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ short l for speed
XS2 X2 P2 S VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ matches xs1
XS3 O1 O2 X1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ wider than xs5, nmos side regenerates first
XS4 O2 O1 X2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ matches xs3
XS5 O1 O2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ minimum, restores the high side
XS6 O2 O1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ matches xs5
XS7 O1 LCLK VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ minimum, 500 ns reset is ample
XS8 O2 LCLK VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ matches xs7
XS9 X1 LCLK VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ reset of x nodes removes memory
XS10 X2 LCLK VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ matches xs9

* output buffers
XIP1 D1 O1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ equal loads on o1, o2 whatever the latch holds
XIN1 D1 O1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ minimum
XIP2 D2 O2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ matches xip1
XIN2 D2 O2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ matches xin1

* sr latch
XQP1 NQ D1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ series pmos twice as wide
XQP2 Q QB NQ VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ series pmos twice as wide
XQN1 Q D1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ minimum, static latch
XQN2 Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ minimum
XBP1 NB D2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ mirror of the q side
XBP2 QB Q NB VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ mirror of the q side
XBN1 QB D2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ mirror of the q side
XBN2 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ mirror of the q side

* down-shifter
XD1 VDDL Q CMP VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ nmos pull-up from a vdda gate passes all of vddl, an hv pmos on 1.08 V barely turns on
XD2 CMP QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ pull-down, 5 ns edges are plenty

.ends mdiv_cmp
