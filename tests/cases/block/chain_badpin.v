// chain.v with the pin SB of m1 misspelled: OpenSTA only warns (Warning 201) and exits
// 0, so the STA check must catch it from the log.
module chain (clk, sel_d, a, b, c, y);
  input clk, sel_d, a, b, c;
  output y;
  wire s, sb, m;

  sky130_fd_sc_hd__dfxbp_1 sel (.CLK(clk), .D(sel_d), .Q(s), .Q_N(sb));
  tgmux2 m0 (.D0(a), .D1(b), .S(s), .SB(sb), .Z(m));
  tgmux2 m1 (.D0(m), .D1(c), .S(s), .SBB(sb), .Z(y));
endmodule
