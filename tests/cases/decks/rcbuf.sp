.subckt rcbuf A Y VDD VSS
R1 A Y 1k
C1 Y VSS 10f
.ends
