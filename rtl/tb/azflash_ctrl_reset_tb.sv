// Reset test of azflash_ctrl, for the RTL and the gate-level netlist.
`timescale 1ns / 1ps

module azflash_ctrl_reset_tb;

  localparam real HALF = 12.5;
  localparam int ROUNDS = 24;
  localparam logic [10:0] RESET_OUTPUTS = 11'b000111_0_000_0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       az_en = 1'b1;
  logic       rate = 1'b0;
  logic [6:0] therm = '0;
  bit         running = 1'b1;
  wire        ph_b, ph_l, ph_e, ph_g, ph_o, ph_a, byp, valid;
  wire  [2:0] code;

  azflash_ctrl dut (
    .clk, .rst_n, .az_en, .rate, .therm,
    .ph_b, .ph_l, .ph_e, .ph_g, .ph_o, .ph_a, .byp, .code, .valid
  );

  always #(HALF) if (running) clk = ~clk;

  // scramble(seed, unknown_percent): every register, latch and loop of the design
  `include "azflash_ctrl_state.vh"

  int looks = 0;
  int unknown = 0;
  int wrong = 0;

  // outputs {ph_b, ph_l, ph_e, ph_g, ph_o, ph_a, byp, code, valid}
  task automatic look(input bit in_reset);
    logic [10:0] outputs;
    outputs = {ph_b, ph_l, ph_e, ph_g, ph_o, ph_a, byp, code, valid};
    looks++;
    for (int i = 0; i < 11; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    if (in_reset && outputs !== RESET_OUTPUTS) begin
      wrong++;
      if (wrong <= 20) $display("outputs %b during reset at %0.3f ns", outputs, $realtime);
    end
  endtask

  task automatic wander(inout int seed, input int changes);
    repeat (changes) begin
      #($dist_uniform(seed, 1, 12500) * 1ps);
      az_en = 1'($dist_uniform(seed, 0, 1));
      rate  = 1'($dist_uniform(seed, 0, 1));
      therm = 7'($dist_uniform(seed, 0, 127));
    end
  endtask

  // Round 0 starts from power-up with every register unknown. The other rounds load
  // random values, with some unknown bits in every fourth round, and let the design
  // run from there, which may start it in a state that no reset reaches.
  initial begin
    int seed;
    for (int round = 0; round < ROUNDS; round++) begin
      seed = round + 1;
      if (round > 0) scramble(seed, (round % 4 == 1) ? 30 : 0);
      wander(seed, $dist_uniform(seed, 0, 12));

      // assert anywhere in a slot, sometimes with the clock stopped
      #($dist_uniform(seed, 0, 25000) * 1ps);
      rst_n = 1'b0;
      if ($dist_uniform(seed, 0, 2) == 0) running = 1'b0;
      #1 look(1'b1);
      repeat ($dist_uniform(seed, 1, 4)) begin
        #($dist_uniform(seed, 1000, 12500) * 1ps);
        look(1'b1);
        wander(seed, 1);
      end
      running = 1'b1;

      // release anywhere, then two conversions at slot middles
      #($dist_uniform(seed, 0, 25000) * 1ps);
      rst_n = 1'b1;
      repeat (16) begin
        @(clk) #(HALF / 2);
        look(1'b0);
      end
    end
    $display("%0d rounds, %0d looks, %0d unknown output bits, %0d wrong during reset",
             ROUNDS, looks, unknown, wrong);
    $finish;
  end

endmodule
