* Extracted latch whose regenerating nodes were renamed
.subckt latch VDD VSS CLK INP INN Q
X0 DRAIN_P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.75
X1 DRAIN_N INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.75
C0 INP VSS 2.5f
C1 INN VSS 2.0f
.ends
