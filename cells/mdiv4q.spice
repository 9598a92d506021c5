.subckt mdiv4q VDDA VDDL VSS IX IY IZ IOUT IREF IBIAS CLK RST_N CAL_EN CAL_DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SX SY

* magnitudes into the core, signs on vdda
xrectx VDDA VSS IX IIN1 SXH IBIAS mdiv_rect
xrecty VDDA VSS IY IIN2 SYH IBIAS mdiv_rect

* the core as cells/mdiv.spice connects it, iz straight to iin3
xanalog VDDA VDDL VSS IIN1 IIN2 IZ IO IREF IBIAS CMP TN0 TN1 TN2 TN3 TN4 TN5 CENN CALN CLKN G G COL2 COL2 COL3 COL3 MB mdiv_analog
xlogic VDDL VSS CLK RST_N CAL_EN CMP TN0 TN1 TN2 TN3 TN4 TN5 CENN CALN CLKN CAL_DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 mdiv_logic

* output direction from the signs
xsteer VDDA VDDL VSS IBIAS IO IOUT SXH SYH CAL_DONE mdiv_steer

* signs down to vddl
xdownx VDDA VDDL VSS SXH SX mdiv4q_down
xdowny VDDA VDDL VSS SYH SY mdiv4q_down
.ends

.subckt mdiv4q_down VDDA VDDL VSS IN OUT
xip INB IN VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u
xin INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* nmos pull-up from a vdda gate passes all of vddl, an hv pmos on 1.08 V barely turns on
xup VDDL IN OUT VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=5u pd=5u
xdn OUT INB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
