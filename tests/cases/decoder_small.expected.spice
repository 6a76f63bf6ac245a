.subckt thermo_decoder code_0 code_1 code_2 therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 VDDA VSS
X0 code_0 VSS VSS VDDA VDDA n12 lib__inv
X1 VDDA n12 code_1 VSS therm_0 VSS VDDA lib__nand2
X2 VSS therm_1 VDDA code_2 VSS VDDA lib__buf
X3 VSS therm_2 VDDA therm_0 VSS VDDA lib__buf
X4 VSS therm_3 VDDA code_1 VSS VDDA lib__buf
X5 VSS therm_4 VDDA therm_1 VSS VDDA lib__buf
X6 VSS therm_5 VDDA VDDA VSS VDDA lib__buf
X7 VDDA VSS VSS VDDA VDDA therm_6 lib__inv
.ends
