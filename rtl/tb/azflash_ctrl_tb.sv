// Self-checking bench of azflash_ctrl, for the RTL and the gate-level netlist.
// A slot model follows both clock edges and the documented mode sampling; every
// slot is checked at its middle against the phase tables, and every phase output
// must change at most once per slot, so zero-width glitches count as failures.
`timescale 1ns / 1ps

module azflash_ctrl_tb;

  localparam real HALF = 12.5;
  localparam real PERIOD = 2 * HALF;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       az_en = 1'b1;
  logic       rate = 1'b0;
  logic [6:0] therm = '0;
  wire        ph_b, ph_l, ph_e, ph_g, ph_o, ph_a, byp, valid;
  wire  [2:0] code;

  azflash_ctrl dut (
    .clk, .rst_n, .az_en, .rate, .therm,
    .ph_b, .ph_l, .ph_e, .ph_g, .ph_o, .ph_a, .byp, .code, .valid
  );

  always #(HALF) clk = ~clk;

  // checks
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 40) $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // phase tables, bit order {ph_b, ph_l, ph_e, ph_g, ph_o, ph_a}
  function automatic logic [5:0] table_row(input bit at_fast, input int at_slot);
    if (at_fast) begin
      case (at_slot)
        0:       return 6'b100000;
        1:       return 6'b110000;
        2:       return 6'b001111;
        default: return 6'b000011;
      endcase
    end
    case (at_slot)
      0, 1:    return 6'b100000;
      2:       return 6'b110000;
      3:       return 6'b001110;
      4, 5:    return 6'b000111;
      default: return 6'b000011;
    endcase
  endfunction

  // reference bubble correction: majority of three, then the highest level left
  function automatic logic [2:0] reference_code(input logic [6:0] levels);
    bit below, above, fixed;
    reference_code = 3'd0;
    for (int level = 0; level < 7; level++) begin
      below = (level == 0) ? 1'b1 : levels[level-1];
      above = (level == 6) ? 1'b0 : levels[level+1];
      fixed = (below + levels[level] + above) >= 2;
      if (fixed) reference_code = 3'(level + 1);
    end
  endfunction

  // slot model
  int         slot = 4;
  bit         fast = 1'b0;
  bit         bypass = 1'b0;
  bit         bypass_pending = 1'b0;
  bit         armed = 1'b0;
  logic [2:0] code_model = '0;
  bit         valid_model = 1'b0;
  int         conversions = 0;
  int         length_seen = 0;
  int         last_length = 0;

  function automatic int slots_per_conversion();
    return fast ? 4 : 8;
  endfunction

  function automatic bit code_slot(input int s);
    return s == (fast ? 2 : 4);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot = 4; fast = 1'b0; bypass = 1'b0; bypass_pending = 1'b0;
      armed = 1'b0; code_model = '0; valid_model = 1'b0;
    end else begin
      valid_model = 1'b0;
      if (slot % 2 == 1) begin
        slot = (slot + 1) % slots_per_conversion();
        if (slot == 0) begin
          last_length = length_seen;
          length_seen = 0;
          conversions++;
          fast = rate;
        end
        if (code_slot(slot)) begin
          code_model  = reference_code(therm);
          valid_model = armed;
          armed       = 1'b1;
        end
        if (fast && slot == 2) bypass = bypass_pending;
      end
    end
  end

  always @(negedge clk) begin
    if (rst_n && slot % 2 == 0) begin
      slot = slot + 1;
      if (!fast && slot == 3) begin
        bypass_pending = ~az_en;
        bypass         = bypass_pending;
      end
      if (fast && slot == 1) bypass_pending = ~az_en;
    end
  end

  function automatic logic [5:0] expected_phases();
    logic [5:0] row;
    row = table_row(fast, slot);
    if (bypass) row[1] = 1'b0;
    return row;
  endfunction

  // change counters
  int changes [7] = '{0, 0, 0, 0, 0, 0, 0};
  always @(ph_b) changes[0]++;
  always @(ph_l) changes[1]++;
  always @(ph_e) changes[2]++;
  always @(ph_g) changes[3]++;
  always @(ph_o) changes[4]++;
  always @(ph_a) changes[5]++;
  always @(byp)  changes[6]++;

  // valid pulse width
  realtime valid_rise;
  int      valid_pulses = 0;
  always @(posedge valid) valid_rise = $realtime;
  always @(negedge valid) begin
    if (rst_n) begin
      valid_pulses++;
      check($realtime - valid_rise == PERIOD, $sformatf("valid high for %0.2f ns", $realtime - valid_rise));
    end
  end

  // middle of every slot
  event       middle;
  bit         watching = 1'b0;
  logic [6:0] previous = '0;
  int         seen [7] = '{0, 0, 0, 0, 0, 0, 0};

  always @(clk) begin
    logic [5:0] row;
    logic [6:0] now;
    #(HALF / 2);
    if (rst_n) length_seen++;
    check((^{ph_b, ph_l, ph_e, ph_g, ph_o, ph_a, byp, code, valid}) !== 1'bx,
          $sformatf("unknown output %b", {ph_b, ph_l, ph_e, ph_g, ph_o, ph_a, byp, code, valid}));
    row = expected_phases();
    now = {row, bypass};
    check({ph_b, ph_l, ph_e, ph_g, ph_o, ph_a} === row,
          $sformatf("%s slot %0d: phases %b, expected %b", fast ? "fast" : "slow", slot,
                    {ph_b, ph_l, ph_e, ph_g, ph_o, ph_a}, row));
    check(byp === bypass, $sformatf("slot %0d: byp %b, expected %b", slot, byp, bypass));
    check(valid === valid_model, $sformatf("slot %0d: valid %b, expected %b", slot, valid, valid_model));
    check(code === code_model, $sformatf("slot %0d: code %0d, expected %0d", slot, code, code_model));
    if (watching) begin
      for (int i = 0; i < 7; i++) begin
        int want;
        want = (now[6-i] != previous[6-i]) ? 1 : 0;
        check(changes[i] - seen[i] == want,
              $sformatf("slot %0d: output %0d changed %0d times, expected %0d", slot, i, changes[i] - seen[i], want));
      end
    end
    previous = now;
    for (int i = 0; i < 7; i++) seen[i] = changes[i];
    -> middle;
  end

  task automatic wait_slot(input int s);
    do @(middle); while (slot != s);
  endtask

  task automatic convert(input logic [6:0] levels, input int count = 1);
    repeat (count) begin
      wait_slot(1);
      therm = levels;
      wait_slot(0);
    end
  endtask

  // bubble cases with their hand-derived codes, {levels, code}
  logic [9:0] bubbles [16] = '{
    {7'b0000000, 3'd0}, {7'b0000001, 3'd1}, {7'b0000111, 3'd3}, {7'b1111111, 3'd7},
    {7'b0000101, 3'd2}, {7'b0001011, 3'd3}, {7'b0010111, 3'd4}, {7'b1011111, 3'd6},
    {7'b0000010, 3'd1}, {7'b0000100, 3'd0}, {7'b1000000, 3'd0}, {7'b0100011, 3'd2},
    {7'b0001101, 3'd4}, {7'b1101111, 3'd7}, {7'b0110011, 3'd6}, {7'b1111001, 3'd7}
  };

  int start_count;

  // converter model: vin against seven thresholds with fixed-seed offsets of up to
  // 3 mV, decided as ph_l rises and held by the SR latches until the next ph_l
  real        threshold [7];
  real        vin_start = 0.6, vin_slope = 0.0, vin_time = 0.0;
  bit         deciding = 1'b0;
  bit         converting = 1'b0;
  int         offset_seed = 11;
  int         draw_seed = 5;
  int         decisions = 0;
  int         bubbles_made = 0;
  int         codes_seen = 0;
  logic [2:0] expected [$];

  initial
    for (int i = 0; i < 7; i++)
      threshold[i] = 0.576 + 0.008 * i + 1e-6 * $dist_uniform(offset_seed, -3000, 3000);

  function automatic real vin_now();
    return vin_start + vin_slope * ($realtime - vin_time);
  endfunction

  task automatic vin_ramp(input real from, input real to, input realtime duration);
    vin_start = from;
    vin_time  = $realtime;
    vin_slope = (to - from) / duration;
  endtask

  task automatic vin_step(input real level);
    vin_start = level;
    vin_time  = $realtime;
    vin_slope = 0.0;
  endtask

  // A quarter of the decisions get one level flipped, from two below the crossing
  // to one above it: a wrong decision at the crossing or a bubble beside it.
  always @(posedge ph_l) begin
    logic [6:0] levels;
    int         below, position;
    real        vin;
    if (deciding) begin
      vin = vin_now();
      for (int i = 0; i < 7; i++) levels[i] = vin > threshold[i];
      below = $countones(levels);
      check(reference_code(levels) == below,
            $sformatf("model: thermometer %b of %0.4f V corrects to %0d", levels, vin, reference_code(levels)));
      if ($dist_uniform(draw_seed, 0, 3) == 0) begin
        position = below - 2 + $dist_uniform(draw_seed, 0, 3);
        if (position >= 0 && position < 7) begin
          levels[position] = ~levels[position];
          bubbles_made++;
        end
      end
      decisions++;
      expected.push_back(reference_code(levels));
      #1 therm = levels;
    end
  end

  // each valid code against the decision of its own conversion
  always @(negedge valid) begin
    if (converting && rst_n) begin
      codes_seen++;
      if (expected.size() == 0) begin
        check(1'b0, $sformatf("valid code %0d without a decision", code));
      end else begin
        logic [2:0] want;
        want = expected.pop_front();
        check(code === want, $sformatf("converter: code %0d, expected %0d", code, want));
      end
    end
  end

  task automatic vin_steps(input int count);
    repeat (count) begin
      @(middle);
      repeat ($dist_uniform(draw_seed, 1, 15)) @(middle);
      #($dist_uniform(draw_seed, 0, 11000) * 1ps);
      case ($dist_uniform(draw_seed, 0, 7))
        0:       vin_step(0.0);
        1:       vin_step(1.2);
        default: vin_step(0.550 + 1e-4 * $dist_uniform(draw_seed, 0, 1000));
      endcase
    end
  endtask

  // the kit flip-flop models see their reset only on an edge of RESET_B
  initial rst_n = 1'b0;

  initial begin
    $display("azflash_ctrl bench");

    // reset with the clock running
    repeat (3) @(posedge clk);
    #(HALF / 2);
    check({ph_b, ph_l, ph_g, ph_o, ph_a, byp, code, valid} === {1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 3'd0, 1'b0},
          "reset holds auto-zero with code 0 and valid 0");
    az_en = 1'b0;
    @(negedge clk) #1;
    check(byp === 1'b0 && ph_o === 1'b1, "az_en is not sampled during reset");
    az_en = 1'b1;

    // release just after a rising edge, then ideal thermometers
    @(posedge clk) #1 rst_n = 1'b1;
    watching = 1'b1;
    wait_slot(1);
    therm = 7'b0000011;
    wait_slot(5);
    check(valid === 1'b0 && code === 3'd2, "first code after reset is registered but not flagged valid");
    for (int k = 0; k <= 7; k++) convert(7'((1 << k) - 1));
    check(valid_pulses == 8, $sformatf("%0d valid pulses for 8 conversions", valid_pulses));

    // bubbles at both rates
    for (int i = 0; i < 16; i++) begin
      wait_slot(1);
      therm = bubbles[i][9:3];
      wait_slot(fast ? 3 : 5);
      check(code === bubbles[i][2:0],
            $sformatf("bubble %b: code %0d, expected %0d", bubbles[i][9:3], code, bubbles[i][2:0]));
      if (i == 7) rate = 1'b1;
    end

    // az_en off in a compare slot: that conversion keeps its bypass state
    rate = 1'b0;
    convert(7'b0001111, 2);
    wait_slot(1);
    az_en = 1'b0;
    wait_slot(2);
    check(byp === 1'b0 && ph_l === 1'b1, "az_en toggled in the compare: latch slot still auto-zeroed");
    wait_slot(3);
    check(byp === 1'b1 && ph_o === 1'b0 && ph_e === 1'b1, "bypass from the start of the next auto-zero");
    convert(7'b0000111, 2);
    wait_slot(0);
    az_en = 1'b1;
    wait_slot(2);
    check(byp === 1'b1, "az_en back on in the compare: latch slot still bypassed");
    wait_slot(3);
    check(byp === 1'b0 && ph_o === 1'b1, "auto-zero back from the start of the next auto-zero");

    // rate toggled in a compare slot: that conversion keeps its length
    convert(7'b0011111, 1);
    wait_slot(1);
    rate = 1'b1;
    wait_slot(0);
    check(last_length == 8, $sformatf("conversion with rate toggled in its compare ran %0d slots", last_length));
    wait_slot(0);
    check(last_length == 4, $sformatf("next conversion ran %0d slots, expected 4", last_length));
    convert(7'b0111111, 3);

    // 20 MS/s: az_en off in slot 0 acts from the auto-zero that follows
    wait_slot(0);
    az_en = 1'b0;
    wait_slot(1);
    check(byp === 1'b0 && ph_l === 1'b1, "fast: az_en toggled in slot 0, latch slot still auto-zeroed");
    wait_slot(2);
    check(byp === 1'b1 && ph_o === 1'b0 && ph_a === 1'b1, "fast: bypass from slot 2");
    convert(7'b0000001, 2);
    wait_slot(0);
    az_en = 1'b1;
    wait_slot(1);
    rate = 1'b0;
    wait_slot(0);
    check(last_length == 4, $sformatf("fast conversion with rate toggled in its compare ran %0d slots", last_length));
    wait_slot(0);
    check(last_length == 8, $sformatf("slow conversion after fast ran %0d slots", last_length));

    // random modes and levels, toggled in any slot
    for (int i = 0; i < 60; i++) begin
      @(middle);
      if ($urandom_range(0, 3) == 0) rate = ~rate;
      if ($urandom_range(0, 4) == 0) az_en = ~az_en;
      therm = 7'($urandom);
      repeat ($urandom_range(1, 6)) @(middle);
    end
    az_en = 1'b1;
    rate  = 1'b0;

    // converter behaviour at both rates: ramps across the window and beyond, then steps
    wait_slot(0);
    wait_slot(0);
    deciding   = 1'b1;
    converting = 1'b1;
    vin_ramp(0.556, 0.644, 88 * 100ns);
    repeat (88) wait_slot(0);
    vin_steps(40);
    rate = 1'b1;
    wait_slot(0);
    wait_slot(0);
    vin_ramp(0.644, 0.556, 88 * 50ns);
    repeat (88) wait_slot(0);
    vin_steps(40);
    rate = 1'b0;
    wait_slot(0);
    wait_slot(0);
    wait_slot(1);
    deciding = 1'b0;
    check(expected.size() == 0, $sformatf("%0d decisions never came out as valid codes", expected.size()));
    converting = 1'b0;
    $display("%0d decisions, %0d with a flipped level, %0d codes checked", decisions, bubbles_made, codes_seen);

    // reset in the middle of every slot at both rates, bypassed in one of two runs,
    // released while the clock is low; every phase changes at most once
    for (int run = 0; run < 4; run++) begin
      rate  = run[1];
      az_en = run[0];
      for (int target = 0; target < (rate ? 4 : 8); target++) begin
        wait_slot(0);
        wait_slot(0);
        wait_slot(target);
        #3 rst_n = 1'b0;
        #1;
        check({ph_b, ph_l, ph_e, ph_g, ph_o, ph_a, byp, code, valid} ===
              {1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 3'd0, 1'b0},
              $sformatf("asynchronous reset in %s slot %0d", rate ? "fast" : "slow", target));
        @(negedge clk) #2 rst_n = 1'b1;
      end
    end
    rate  = 1'b0;
    az_en = 1'b1;
    wait_slot(1);
    #3 rst_n = 1'b0;
    #1 @(negedge clk) #2 rst_n = 1'b1;
    start_count = valid_pulses;
    wait_slot(0);
    wait_slot(0);
    check(valid_pulses == start_count, "no valid in the first conversion after a reset");
    convert(7'b0001111, 2);
    check(valid_pulses == start_count + 2, "valid again after one whole auto-zero");

    $display("%0d conversions", conversions);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #200us;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
