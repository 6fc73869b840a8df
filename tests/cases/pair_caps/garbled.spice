* Extracted latch with a value that cannot be read
.subckt latch VDD VSS CLK INP INN Q
C0 INP VSS 2.5f
C1 INN VSS two
.ends
