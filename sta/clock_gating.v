// Two flip-flops clocked through the integrated clock gate.
module gated_pair (input clk, input en, input se, input rst_n, input d0, input d1, output q0, output q1);
  wire gclk;
  sg13g2_slgcp_1 gate (.GCLK(gclk), .CLK(clk), .GATE(en), .SCE(se));
  sg13g2_dfrbp_1 flop0 (.Q(q0), .Q_N(), .CLK(gclk), .D(d0), .RESET_B(rst_n));
  sg13g2_dfrbp_1 flop1 (.Q(q1), .Q_N(), .CLK(gclk), .D(d1), .RESET_B(rst_n));
endmodule
