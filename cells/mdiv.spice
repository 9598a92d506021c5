.subckt mdiv VDDA VDDL VSS IIN1 IIN2 IIN3 IOUT IREF IBIAS CLK RST_N CAL_EN CAL_DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* the m0 gate and the follower gates close here
xanalog VDDA VDDL VSS IIN1 IIN2 IIN3 IOUT IREF IBIAS CMP TN0 TN1 TN2 TN3 TN4 TN5 CENN CALN CLKN G G COL2 COL2 COL3 COL3 MB mdiv_analog
xlogic VDDL VSS CLK RST_N CAL_EN CMP TN0 TN1 TN2 TN3 TN4 TN5 CENN CALN CLKN CAL_DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 mdiv_logic
.ends
