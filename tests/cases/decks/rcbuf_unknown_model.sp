.subckt rcbuf A Y VDD VSS
R1 A Y 1k
M1 Y A VSS VSS missing_nmos W=1u L=1u
.ends
