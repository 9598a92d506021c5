.subckt mdiv_trim_unit VDDA PB D
* w/l is 1/300 of the 2u/2u tail unit: the smaller end of the range is set near 8.8 mv at slow_cold,
* above the 8 mv floor and far above the largest untrimmed offset, so this length sets the lsb
xsrc D PB VDDA VDDA sg13_hv_pmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
.ends

.subckt mdiv_trim_unit2 VDDA PB D
x0 VDDA PB D mdiv_trim_unit
x1 VDDA PB D mdiv_trim_unit
.ends

.subckt mdiv_trim_unit4 VDDA PB D
x0 VDDA PB D mdiv_trim_unit2
x1 VDDA PB D mdiv_trim_unit2
.ends

.subckt mdiv_trim_unit8 VDDA PB D
x0 VDDA PB D mdiv_trim_unit4
x1 VDDA PB D mdiv_trim_unit4
.ends

.subckt mdiv_trim_unit16 VDDA PB D
x0 VDDA PB D mdiv_trim_unit8
x1 VDDA PB D mdiv_trim_unit8
.ends

.subckt mdiv_trim_unit32 VDDA PB D
x0 VDDA PB D mdiv_trim_unit16
x1 VDDA PB D mdiv_trim_unit16
.ends

.subckt mdiv_trim_shift VDDA VDDL VSS IN OUT OUTB
xinv INB IN VDDL VSS sg13g2_inv_1
* pull-downs win against the pmos pair at vddl 1.08 V, ss, -40 C and vdda 3.6 V
xna OUTB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb OUT INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long and narrow to stay weak against the pull-downs
xpa OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpb OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends

.subckt mdiv_trim VDDA VDDL VSS PB TRIMA TRIMB TN0 TN1 TN2 TN3 TN4 TN5 CENN CALN CLKN CALH CALHB LCLK

* bit shifters
xsh0 VDDA VDDL VSS TN0 ga0 gb0 mdiv_trim_shift
xsh1 VDDA VDDL VSS TN1 ga1 gb1 mdiv_trim_shift
xsh2 VDDA VDDL VSS TN2 ga2 gb2 mdiv_trim_shift
xsh3 VDDA VDDL VSS TN3 ga3 gb3 mdiv_trim_shift
xsh4 VDDA VDDL VSS TN4 ga4 gb4 mdiv_trim_shift
xsh5 VDDA VDDL VSS TN5 ga5 gb5 mdiv_trim_shift
xshc VDDA VDDL VSS CENN gac gbc mdiv_trim_shift

* binary weighted sources
xcur0 VDDA PB s0 mdiv_trim_unit
xcur1 VDDA PB s1 mdiv_trim_unit2
xcur2 VDDA PB s2 mdiv_trim_unit4
xcur3 VDDA PB s3 mdiv_trim_unit8
xcur4 VDDA PB s4 mdiv_trim_unit16
xcur5 VDDA PB s5 mdiv_trim_unit32
xcurc VDDA PB sc mdiv_trim_unit

* steering pairs
* one size for every bit, weak inversion up to 0.34 ua so the drop stays small
xsa0 TRIMA ga0 s0 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb0 TRIMB gb0 s0 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa1 TRIMA ga1 s1 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1 TRIMB gb1 s1 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2 TRIMA ga2 s2 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2 TRIMB gb2 s2 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3 TRIMA ga3 s3 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3 TRIMB gb3 s3 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa4 TRIMA ga4 s4 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb4 TRIMB gb4 s4 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa5 TRIMA ga5 s5 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb5 TRIMB gb5 s5 VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* centring cell, dumped when off
xsac TRIMA gac sc VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvc VSS gbc sc VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* calibration level
xshcal VDDA VDDL VSS CALN caln_h cal_h mdiv_trim_shift
* 0.5 pF of switch gates on each output, edges about 5 ns
xpcal CALH caln_h VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncal CALH caln_h VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcalb CALHB cal_h VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncalb CALHB cal_h VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch clock
xshclk VDDA VDDL VSS CLKN clk_h clkb_h mdiv_trim_shift
* 60 fF latch clock, edges under 1 ns
xpclk LCLK clkb_h VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnclk LCLK clkb_h VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
