module azflash_ctrl(clk, rst_n, ph_b, ph_o);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output ph_b;
  wire ph_b;
  output ph_o;
  wire ph_o;
  wire _01_;
  wire half;
  wire \phases.half_n ;
  sg13g2_dfrbpq_1 _10_ (
    .CLK(clk),
    .D(_01_),
    .Q(half),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _11_ (
    .A(half),
    .Y(_01_)
  );
  sg13g2_nor2b_1 \phases.b_gate  (
    .A(\phases.half_n ),
    .B_N(half),
    .Y(ph_b)
  );
  sg13g2_inv_1 \phases.half_inverter  (
    .A(half),
    .Y(\phases.half_n )
  );
  sg13g2_nor2_1 \phases.o_gate  (
    .A(\phases.half_n ),
    .B(ph_b),
    .Y(ph_o)
  );
endmodule
