.subckt supply_decap VDDA VSS

* DAMPED DECOUPLING
* The drawn array puts 4.5 pF of n-well on VDDA, which rings at 2.1 GHz with Q near 30 on a 1 nH
* bond wire after every decoder edge. The series resistor matches sqrt(L/C) to damp it.
XCD VDDA MID sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, four times the n-well
XRD MID VSS sky130_fd_pr__res_generic_po w=5 l=1 $ 10 Ohm, sqrt(1 nH / 10 pF)

.ends supply_decap
