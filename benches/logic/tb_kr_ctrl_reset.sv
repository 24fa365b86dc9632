// kr_ctrl outputs after reset with unknown and toggling inputs
`timescale 1ns / 1ps

module tb_kr_ctrl_reset #(
    parameter int CHANNELS = 1
);

  localparam int SETTLE_CLOCKS = 16;
  localparam int OUTPUT_BITS = 2 + 17 * CHANNELS;

  logic                     clock = 1'b0;
  logic                     clock_unknown = 1'b1;
  logic                     clk;
  logic                     rst_n = 1'b0;
  logic                     start = 1'bx;
  logic                     lit = 1'bx;
  logic [2:0]               gain = 3'bxxx;
  logic [CHANNELS-1:0]      cmp = 'x;
  logic                     ramp_rst;
  logic [7:0]               sel;
  logic [CHANNELS-1:0][7:0] code_dark;
  logic [CHANNELS-1:0][7:0] code_lit;
  logic [CHANNELS-1:0]      latched;
  logic                     done;

  // Comparators that rise in mid-count
  localparam int RISING = CHANNELS > 2 ? CHANNELS - 2 : 1;

  int         unknown = 0;
  int         sampled = 0;
  int         seed = 7;
  int         dwell_clocks;

  kr_ctrl #(.CHANNELS(CHANNELS)) dut (.*);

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
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {ramp_rst, code_dark, code_lit, latched, done};
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      sampled++;
      if ($isunknown(outputs[index])) unknown++;
    end

    // sel follows gain, which is unknown while rst_n is low
    if (!all_outputs) return;
    for (int index = 0; index < 8; index++) begin
      sampled++;
      if ($isunknown(sel[index])) unknown++;
    end
  endtask

  // Reset held with the inputs first unknown, then toggling at random between 0, 1 and X
  task automatic hold_reset(input int clocks);
    rst_n = 1'b0;
    start = 1'bx;
    lit = 1'bx;
    gain = 3'bxxx;
    cmp = 'x;
    repeat (clocks) @(negedge clock);
    repeat (clocks * 4) begin
      #25;
      start = random_bit();
      lit = random_bit();
      gain = {random_bit(), random_bit(), random_bit()};
      for (int channel = 0; channel < CHANNELS; channel++) cmp[channel] = random_bit();
    end
    @(negedge clock);
    repeat (4) begin
      sample(1'b0);
      @(negedge clock);
    end
  endtask

  // In a column the last comparator is high from the release on and the one before it never fires
  task automatic release_reset();
    rst_n = 1'b1;
    start = 1'b0;
    lit = 1'b0;
    gain = 3'd7;
    cmp = '0;
    if (CHANNELS > 1) cmp[CHANNELS-1] = 1'b1;
    repeat (SETTLE_CLOCKS) begin
      sample(1'b1);
      @(negedge clock);
    end
  endtask

  initial begin
    void'($urandom(seed));
    dwell_clocks = dut.DWELL_CLOCKS;
    $display("channels = %0d", CHANNELS);

    // Power-up with the clock unknown too
    repeat (3) @(negedge clock);
    clock_unknown = 1'b0;
    hold_reset(6);
    release_reset();

    // A lit conversion with the comparators rising in mid-count, one clock apart in a column
    lit = 1'b1;
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    for (int clocks = 0; clocks < dwell_clocks + 262; clocks++) begin
      for (int channel = 0; channel < RISING; channel++) begin
        if (clocks == dwell_clocks + 100 + channel) cmp[channel] = 1'b1;
        if (clocks == dwell_clocks + 257) cmp[channel] = 1'b0;
      end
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
