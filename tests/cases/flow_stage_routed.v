module azflash_ctrl (clk,
    rst_n,
    ph_b,
    ph_o);
 input clk;
 input rst_n;
 output ph_b;
 output ph_o;

 wire _01_;
 wire half;
 wire half_rest;
 wire net3;
 wire clknet_0_clk;
 wire \phases.half_n ;

 sg13g2_dfrbpq_2 _10_ (.RESET_B(net3),
    .D(_01_),
    .Q(half),
    .CLK(clknet_0_clk));
 sg13g2_inv_1 _11_ (.A(half_rest),
    .Y(_01_));
 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 half_buffer (.A(half),
    .X(half_rest));
 sg13g2_buf_1 input3 (.A(rst_n),
    .X(net3));
 sg13g2_nor2b_1 \phases.b_gate  (.A(\phases.half_n ),
    .B_N(half),
    .Y(ph_b));
 sg13g2_inv_1 \phases.half_inverter  (.Y(\phases.half_n ),
    .A(half));
 sg13g2_nor2_1 \phases.o_gate  (.A(\phases.half_n ),
    .B(ph_b),
    .Y(ph_o));
endmodule
