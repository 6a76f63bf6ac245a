.subckt gate_filter VB VF VG1 VSS

* LOW-PASS
XRF VB VF VSS sky130_fd_pr__res_high_po w=1 l=109 $ 36 kOhm, tau 0.5 us at res and cap high with CF
XCF VF VSS sky130_fd_pr__cap_mim_m3_1 w=67 l=67 $ 9 pF, on the inner node so it never loads the RF input

* ISOLATION
XRISO VF VG1 VSS sky130_fd_pr__res_high_po w=1 l=60 $ 20 kOhm, the RF input sees this instead of CF

.ends gate_filter
