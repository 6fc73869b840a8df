* Extracted latch with known pair capacitances
.subckt latch VDD VSS CLK INP INN Q
X0 DRAIN_P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.75
X1 DRAIN_N INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.75
X2 LATCH_P LATCH_N DRAIN_P VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 LATCH_N LATCH_P DRAIN_N VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X4 TAIL EVAL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 INP VSS 2.5f
C1 INN VSS 2.0f
C2 INP CLK 0.3f
C3 EVAL INN 0.1f
C4 DRAIN_P VSS 4f
C5 DRAIN_N VSS 3.5f
C6 DRAIN_N EVAL 1.5f
C7 DRAIN_P DRAIN_N 0.2f
C8 LATCH_P VSS 0.003p
C9 LATCH_N VSS 3e-15
.ends

* Another cell with the same net names, which must not count
.subckt other INP INN
C0 INP INN 100f
.ends
