// An 8:1 mux tree of tgmux2 between registers: the routing multiplexer of an eFPGA tile
// in miniature. Each select bit is a cfg_latch, written from sel_d (and its inverse, from
// a kit inverter as a column's data driver gives it) while we is high and holding while
// it is low; its Q and QB drive S and SB. The data registers are RTL for the flow to
// synthesise.
module mux8 (clk, we, d, sel_d, q);
  input clk;
  input we;
  input [7:0] d;
  input [2:0] sel_d;
  output reg q;

  reg [7:0] dr;
  wire [2:0] s, sb, sel_b;
  wire [3:0] l0;
  wire [1:0] l1;
  wire z;

  always @(posedge clk) begin
    dr <= d;
    q <= z;
  end

  genvar i;
  generate
    for (i = 0; i < 3; i = i + 1) begin : cfg
      sky130_fd_sc_hd__inv_1 inv_ (.A(sel_d[i]), .Y(sel_b[i]));
      cfg_latch bit_ (.D(sel_d[i]), .DB(sel_b[i]), .WE(we), .Q(s[i]), .QB(sb[i]));
    end
    for (i = 0; i < 4; i = i + 1) begin : lvl0
      tgmux2 m (.D0(dr[2*i]), .D1(dr[2*i+1]), .S(s[0]), .SB(sb[0]), .Z(l0[i]));
    end
    for (i = 0; i < 2; i = i + 1) begin : lvl1
      tgmux2 m (.D0(l0[2*i]), .D1(l0[2*i+1]), .S(s[1]), .SB(sb[1]), .Z(l1[i]));
    end
  endgenerate
  tgmux2 lvl2 (.D0(l1[0]), .D1(l1[1]), .S(s[2]), .SB(sb[2]), .Z(z));
endmodule
