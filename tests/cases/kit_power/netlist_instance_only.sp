* Instances sg13g2_dfrbp_1 but holds no subcircuit of it

.subckt wrapper CLK D Q Q_N RESET_B VDD VSS
X1 CLK D Q Q_N RESET_B VDD VSS sg13g2_dfrbp_1
.ends
