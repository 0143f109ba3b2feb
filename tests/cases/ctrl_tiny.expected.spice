* 13 cells, 3 flip-flops, 0 latches, 50 MOSFETs
.subckt azflash_ctrl clk rst_n az_en rate therm0 therm1 therm2 therm3 therm4 therm5 therm6 ph_b ph_l ph_e ph_g ph_o ph_a byp code0 code1 code2 valid vdd vss
Xu0 ph_b clk vdd vss sg13g2_inv_1
Xu1 ph_l rst_n az_en vdd vss sg13g2_nand2_1
Xu2 ph_e rate vdd vss sg13g2_inv_1
Xphases_g_buf ph_g therm0 vdd vss sg13g2_buf_1
Xphases_o_buf ph_o therm1 vdd vss sg13g2_buf_1
Xu5 ph_a therm2 therm3 vdd vss sg13g2_nand2_1
Xu6 byp therm4 vdd vss sg13g2_inv_1
Xu7 code0 clk therm5 rst_n vdd vss sg13g2_dfrbpq_1
Xu8 code1 clk therm6 rst_n vdd vss sg13g2_dfrbpq_1
Xu9 n24 code0 vdd vss sg13g2_inv_1
Xu10 phases_mid n24 vdd vss sg13g2_buf_1
Xu11 code2 phases_mid vdd vss sg13g2_buf_1
Xu12 valid clk phases_mid rst_n vdd vss sg13g2_dfrbpq_1
.ends azflash_ctrl
