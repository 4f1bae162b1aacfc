/* Gate-level netlist in the form that Yosys writes, for the SPICE conversion tests */

module pair(clk, d, q);
  input clk;
  wire clk;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .A(d[0]),
    .B(d[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 \stage_reg (
    .CLK(clk),
    .D(_0_),
    .Q(q),
    .RESET_B(1'h1)
  );
endmodule
