* Extracted preamp with known pair capacitances, in Magic's number format
.subckt preamp VDD VSS INA_P INA_N INB_P INB_N IBIAS OUTP OUTN
XM2P OUTN first_p tail_2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XM2N OUTP first_n tail_2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 OUTP VSS 1.08e-14
Cw1 OUTN VSS 1.07e-14
Cw2 OUTN OUTP 3.9e-16
Cw3 first_p OUTN 8.4e-16
Cw4 first_n OUTP 8.3e-16
Cw5 first_p VSS 9.3e-15
Cw6 first_n VSS 9.35e-15
Cw7 INA_N first_p 7.16e-15
Cw8 INA_P first_n 7.16e-15
.ends
