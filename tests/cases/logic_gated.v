/* Gate-level netlist with a divider, a clock gate and a counter, for the co-simulation tests */

module gated(clk, en, ready);
  input clk;
  wire clk;
  input en;
  wire en;
  output ready;
  wire ready;
  wire half, half_n, gated_clk, ready_n, next;
  sg13g2_dfrbpq_1 toggle (
    .CLK(clk),
    .D(half_n),
    .Q(half),
    .RESET_B(en)
  );
  sg13g2_inv_1 feedback (
    .A(half),
    .Y(half_n)
  );
  sg13g2_lgcp_1 gate (
    .CLK(half),
    .GATE(ready_n),
    .GCLK(gated_clk)
  );
  sg13g2_inv_1 stop (
    .A(ready),
    .Y(ready_n)
  );
  sg13g2_dfrbpq_1 count (
    .CLK(gated_clk),
    .D(next),
    .Q(ready),
    .RESET_B(en)
  );
  sg13g2_inv_1 increment (
    .A(ready),
    .Y(next)
  );
endmodule
