// Phase generator and thermometer encoder of the azflash window flash ADC.
// A three-bit Gray counter steps through the half-cycle slots on both clock edges,
// and kit cells decode the phases from it and order the end of auto-zero by their
// gate delays. The thermometer code is bubble-corrected by a majority of three and
// registered as a 3-bit code once per conversion.

module azflash_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       az_en,
  input  logic       rate,
  input  logic [6:0] therm,
  output logic       ph_b,
  output logic       ph_l,
  output logic       ph_e,
  output logic       ph_g,
  output logic       ph_o,
  output logic       ph_a,
  output logic       byp,
  output logic [2:0] code,
  output logic       valid
);

  localparam logic [2:0] SLOT0 = 3'b000;
  localparam logic [2:0] SLOT1 = 3'b001;
  localparam logic [2:0] SLOT2 = 3'b011;
  localparam logic [2:0] SLOT3 = 3'b010;
  localparam logic [2:0] SLOT5 = 3'b111;
  localparam logic [2:0] SLOT7 = 3'b100;

  logic       upper, middle, half;
  logic [2:0] slot;
  logic       fast;
  logic       bypass_sampled;
  logic       armed;
  logic       code_edge;

  assign slot = {upper, middle, half};

  // Reset holds slot 4. Either edge may come first after its release: a rising
  // edge holds slot 4, a falling edge moves on to slot 5.

  // rising-edge bits advance from odd slots, hold in even slots
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {upper, middle} <= 2'b11;
    end else begin
      case (slot)
        SLOT1:   {upper, middle} <= fast ? 2'b10 : 2'b01;
        SLOT3:   {upper, middle} <= 2'b11;
        SLOT5:   {upper, middle} <= 2'b10;
        SLOT7:   {upper, middle} <= 2'b00;
        default: ;
      endcase
    end
  end

  // falling-edge bit toggles in even slots, holds in odd slots
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) half <= 1'b0;
    else        half <= ~(upper ^ middle);
  end

  // rate of the conversion starting at slot 0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)             fast <= 1'b0;
    else if (slot == SLOT7) fast <= rate;
  end

  // bypass for the coming auto-zero
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)                                       bypass_sampled <= 1'b0;
    else if (slot == SLOT2 || (slot == SLOT0 && fast)) bypass_sampled <= ~az_en;
  end

  azflash_ctrl_phases phases (
    .clk            (clk),
    .rst_n          (rst_n),
    .upper          (upper),
    .middle         (middle),
    .half           (half),
    .fast           (fast),
    .bypass_sampled (bypass_sampled),
    .ph_b           (ph_b),
    .ph_l           (ph_l),
    .ph_e           (ph_e),
    .ph_g           (ph_g),
    .ph_o           (ph_o),
    .ph_a           (ph_a),
    .byp            (byp)
  );

  // bubble correction and count
  function automatic logic [2:0] therm_to_code(input logic [6:0] levels);
    logic [8:0] padded;
    logic       below, level, above;
    logic [2:0] top;
    padded = {1'b0, levels, 1'b1};
    top    = '0;
    for (int i = 0; i < 7; i++) begin
      {above, level, below} = padded[i +: 3];
      if ((below & level) | (level & above) | (below & above)) top = 3'(i + 1);
    end
    return top;
  endfunction

  // code at slot 4, fast slot 2; valid from the second code after reset
  assign code_edge = (slot == SLOT3) || (slot == SLOT1 && fast);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
      armed <= 1'b0;
    end else begin
      valid <= code_edge & armed;
      if (code_edge) begin
        code  <= therm_to_code(therm);
        armed <= 1'b1;
      end
    end
  end

endmodule

// Phase decode and end-of-auto-zero ordering from kit cells, which synthesis keeps
// as they are. Each decode term is a sum of products in which neighbouring slots
// share a product, so one state bit changing cannot glitch it; at the slot 0 edge,
// where fast may change together with upper, half is low and blocks every term
// holding fast.
// ph_a holds itself while the delayed ph_o is high, ph_b waits for the delayed ph_a,
// and ph_o waits for the delayed ph_b, which also lets byp settle first when the
// bypass turns on at the start of auto-zero. That wait is a race of byp against the
// phase chain, so byp has a double-strength gate and the ph_b delay is the long
// one; it only holds back the rise of ph_o. Every phase but byp drives the seven
// slices through a buffer after its decode, and each delayed copy is taken after
// that buffer, so the order holds on the lines that the slices see. The latch carries the sampled bypass
// to the rising edge that starts auto-zero at 20 MS/s; the switch takes the
// flip-flop directly while middle is high (slots 2-5 at 10 MS/s), and both its
// inputs are equal whenever middle changes in operation.
// An asserted reset clears several state bits at once, in any order. The reset net
// therefore forces ph_l, ph_e, ph_g and byp to their reset levels in their decode
// gates, one gate after rst_n falls and ahead of any register's clear. The buffers
// behind them delay the forced and the decoded levels alike. ph_b, ph_a and ph_o
// only move one way as the registers clear.
module azflash_ctrl_phases (
  input  logic clk,
  input  logic rst_n,
  input  logic upper,
  input  logic middle,
  input  logic half,
  input  logic fast,
  input  logic bypass_sampled,
  output logic ph_b,
  output logic ph_l,
  output logic ph_e,
  output logic ph_g,
  output logic ph_o,
  output logic ph_a,
  output logic byp
);

  logic upper_n, half_n, reset;
  logic b_window, latch_n, equalise_n, short_n, fast_start_n;
  logic bypass_late, bypass_selected, a_hold_n, ph_o_delayed, ph_a_delayed, ph_b_delayed;
  logic l_raw, e_raw, g_raw, o_raw, a_raw, b_raw;

  (* keep *) sg13g2_inv_1         upper_inverter (.Y(upper_n), .A(upper));
  (* keep *) sg13g2_inv_1         half_inverter  (.Y(half_n), .A(half));
  (* keep *) sg13g2_inv_1         reset_inverter (.Y(reset), .A(rst_n));

  // slots 0-2, fast 0-1
  (* keep *) sg13g2_a21oi_1       b_decode       (.Y(b_window), .A1(middle), .A2(half_n), .B1(upper));
  // slot 2, fast 1
  (* keep *) sg13g2_o21ai_1       l_term         (.Y(latch_n), .A1(middle), .A2(fast), .B1(half));
  (* keep *) sg13g2_nor3_1        l_decode       (.Y(l_raw), .A(reset), .B(upper), .C(latch_n));
  (* keep *) sg13g2_buf_4         l_driver       (.X(ph_l), .A(l_raw));
  // fast 2
  (* keep *) sg13g2_nand3_1       fast_term      (.Y(fast_start_n), .A(fast), .B(upper), .C(half));
  // slot 3
  (* keep *) sg13g2_nand3_1       e_term         (.Y(equalise_n), .A(middle), .B(upper_n), .C(half_n));
  (* keep *) sg13g2_a21oi_1       e_decode       (.Y(e_raw), .A1(equalise_n), .A2(fast_start_n), .B1(reset));
  (* keep *) sg13g2_buf_2         e_driver       (.X(ph_e), .A(e_raw));
  // slots 3-5
  (* keep *) sg13g2_o21ai_1       g_term         (.Y(short_n), .A1(upper), .A2(half_n), .B1(middle));
  (* keep *) sg13g2_nand3_1       g_decode       (.Y(g_raw), .A(short_n), .B(fast_start_n), .C(rst_n));
  (* keep *) sg13g2_buf_4         g_driver       (.X(ph_g), .A(g_raw));

  // bypass
  (* keep *) sg13g2_dlhrq_1       bypass_latch   (.Q(bypass_late), .D(bypass_sampled), .GATE(clk), .RESET_B(rst_n));
  (* keep *) sg13g2_mux2_1        bypass_switch  (.X(bypass_selected), .A0(bypass_late), .A1(bypass_sampled), .S(middle));
  (* keep *) sg13g2_and2_2        bypass_gate    (.X(byp), .A(bypass_selected), .B(rst_n));

  // non-overlap
  (* keep *) sg13g2_nor3_1        o_gate         (.Y(o_raw), .A(b_window), .B(byp), .C(ph_b_delayed));
  (* keep *) sg13g2_buf_4         o_driver       (.X(ph_o), .A(o_raw));
  (* keep *) sg13g2_dlygate4sd3_1 o_delay        (.X(ph_o_delayed), .A(ph_o));
  (* keep *) sg13g2_a21oi_1       a_hold         (.Y(a_hold_n), .A1(ph_a), .A2(ph_o_delayed), .B1(upper));
  (* keep *) sg13g2_nor2_1        a_gate         (.Y(a_raw), .A(a_hold_n), .B(ph_b));
  (* keep *) sg13g2_buf_4         a_driver       (.X(ph_a), .A(a_raw));
  (* keep *) sg13g2_dlygate4sd3_1 a_delay        (.X(ph_a_delayed), .A(ph_a));
  (* keep *) sg13g2_nor2b_1       b_gate         (.Y(b_raw), .A(ph_a_delayed), .B_N(b_window));
  (* keep *) sg13g2_buf_4         b_driver       (.X(ph_b), .A(b_raw));
  (* keep *) sg13g2_dlygate4sd3_1 b_delay        (.X(ph_b_delayed), .A(ph_b));

endmodule
