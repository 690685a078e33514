* Stand-in cell netlists for the kit_power tests

.subckt sg13g2_dfrbp_1 CLK D Q Q_N RESET_B VDD VSS
R1 Q VSS 1k
R2 Q_N VDD 1k
.ends

.subckt sg13g2_dfrbp_2 CLK D Q Q_N RESET_B VDD VSS
R1 Q VSS 1k
R2 Q_N VDD 1k
.ends

.subckt sg13g2_dlhq_1 D GATE Q VDD VSS
R1 Q VSS 1k
.ends
