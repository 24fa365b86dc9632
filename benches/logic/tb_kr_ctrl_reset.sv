// kr_ctrl outputs after reset with unknown and toggling inputs
`timescale 1ns / 1ps

module tb_kr_ctrl_reset;

  localparam int SETTLE_CLOCKS = 16;

  logic       clock = 1'b0;
  logic       clock_unknown = 1'b1;
  logic       clk;
  logic       rst_n = 1'b0;
  logic       start = 1'bx;
  logic       lit = 1'bx;
  logic [2:0] gain = 3'bxxx;
  logic       cmp = 1'bx;
  logic       ramp_rst;
  logic [7:0] sel;
  logic [7:0] code_dark;
  logic [7:0] code_lit;
  logic       done;

  int         unknown = 0;
  int         sampled = 0;
  int         seed = 7;
  int         dwell_clocks;

  kr_ctrl dut (.*);

  always #50 clock = ~clock;
  assign clk = clock_unknown ? 1'bx : clock;

  function automatic logic random_bit();
    case ($urandom % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  // Unknown and undriven output bits
  task automatic sample(input bit all_outputs);
    logic [25:0] outputs;
    outputs = {ramp_rst, sel, code_dark, code_lit, done};
    for (int index = 0; index < 26; index++) begin
      // sel follows gain, which is unknown while rst_n is low
      if (!all_outputs && index >= 17 && index <= 24) continue;
      sampled++;
      if ($isunknown(outputs[index])) unknown++;
    end
  endtask

  // Reset held with the inputs first unknown, then toggling at random between 0, 1 and X
  task automatic hold_reset(input int clocks);
    rst_n = 1'b0;
    start = 1'bx;
    lit = 1'bx;
    gain = 3'bxxx;
    cmp = 1'bx;
    repeat (clocks) @(negedge clock);
    repeat (clocks * 4) begin
      #25;
      start = random_bit();
      lit = random_bit();
      gain = {random_bit(), random_bit(), random_bit()};
      cmp = random_bit();
    end
    @(negedge clock);
    repeat (4) begin
      sample(1'b0);
      @(negedge clock);
    end
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    start = 1'b0;
    lit = 1'b0;
    gain = 3'd7;
    cmp = 1'b0;
    repeat (SETTLE_CLOCKS) begin
      sample(1'b1);
      @(negedge clock);
    end
  endtask

  initial begin
    void'($urandom(seed));
    dwell_clocks = dut.DWELL_CLOCKS;

    // Power-up with the clock unknown too
    repeat (3) @(negedge clock);
    clock_unknown = 1'b0;
    hold_reset(6);
    release_reset();

    // A lit conversion with the comparator rising in mid-count
    lit = 1'b1;
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    for (int clocks = 0; clocks < dwell_clocks + 262; clocks++) begin
      if (clocks == dwell_clocks + 100) cmp = 1'b1;
      if (clocks == dwell_clocks + 257) cmp = 1'b0;
      sample(1'b1);
      @(negedge clock);
    end

    // Reset again in mid-count
    lit = 1'b0;
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    repeat (dwell_clocks + 40) @(negedge clock);
    hold_reset(6);
    release_reset();

    $display("sampled_bits = %0d", sampled);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
