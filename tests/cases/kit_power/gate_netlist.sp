* Stand-in clock gate netlist for the kit_power tests

.subckt sg13g2_slgcp_1 GCLK CLK GATE SCE VDD VSS
R1 GCLK VSS 1k
.ends
