// Code edges, comparator cases and reset dwell of kr_ctrl, with every channel of a column on one comparator
`timescale 1ns / 1ps

module tb_kr_ctrl_r4 #(
    parameter int CHANNELS = 1
);

  logic                     clk = 1'b0;
  logic                     rst_n = 1'b0;
  logic                     start = 1'b0;
  logic                     lit = 1'b0;
  logic [2:0]               gain = 3'd7;
  logic                     cmp = 1'b0;
  logic                     ramp_rst;
  logic [7:0]               sel;
  logic [CHANNELS-1:0][7:0] code_dark;
  logic [CHANNELS-1:0][7:0] code_lit;
  logic [CHANNELS-1:0]      latched;
  logic                     done;

  typedef enum {
    NEVER,
    HIGH,
    DWELL_CLOCK,
    COUNT_CLOCK
  } cmp_mode_t;

  typedef enum {
    NO_ABORT,
    RESTART,
    RESET
  } abort_t;

  int passed = 0;
  int failed = 0;
  int high_run = 0;
  int last_dwell = 0;
  int done_run = 0;
  int done_width_errors = 0;
  int dwell_clocks;

  kr_ctrl #(.CHANNELS(CHANNELS)) dut (
      .clk,
      .rst_n,
      .start,
      .lit,
      .gain,
      .cmp({CHANNELS{cmp}}),
      .ramp_rst,
      .sel,
      .code_dark,
      .code_lit,
      .latched,
      .done
  );

  always #50 clk = ~clk;

  // Monitors, sampled at the falling edge where every output is settled
  always @(negedge clk) begin
    if (ramp_rst === 1'b1) begin
      high_run++;
    end else begin
      if (high_run > 0) last_dwell = high_run;
      high_run = 0;
    end

    if (done === 1'b1) begin
      done_run++;
    end else begin
      if (done_run > 1) done_width_errors++;
      done_run = 0;
    end
  end

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("case %s: %s (%s)", name, ok ? "PASS" : "FAIL", detail);
  endtask

  task automatic idle(input int clocks);
    repeat (clocks) @(negedge clk);
  endtask

  // One conversion, started from a falling edge. Clock index 0 is the first falling edge after the edge
  // that samples start. In COUNT_CLOCK mode cmp rises in the middle of count number at; in DWELL_CLOCK
  // mode it rises in the middle of clock index at of the dwell. The task returns at the clock index where
  // a lit conversion's done has just ended, the dwell plus 259.
  task automatic convert(input string name, input logic lit_value, input cmp_mode_t mode, input int at,
                         input int expected, input abort_t abort = NO_ABORT, input int abort_at = 0);
    int                       clocks;
    int                       count_index;
    int                       count_clocks;
    int                       dones;
    int                       length;
    int                       held;
    logic [CHANNELS-1:0][7:0] other_before;
    logic [CHANNELS-1:0][7:0] codes;
    logic [CHANNELS-1:0][7:0] other_after;
    logic [7:0]               code;
    string                    detail;
    bit                       ok;

    cmp   = (mode == HIGH);
    lit   = lit_value;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    other_before = lit_value ? code_dark : code_lit;
    clocks = 0;
    count_index = -1;
    count_clocks = 0;
    dones = 0;
    length = 0;
    held = 0;

    while (clocks < dwell_clocks + 259) begin
      if (ramp_rst === 1'b1 && count_index < 0) held++;
      if (ramp_rst === 1'b0) begin
        count_index++;
        count_clocks++;
      end

      if (mode == DWELL_CLOCK && clocks == at) cmp = 1'b1;
      if (mode == COUNT_CLOCK && ramp_rst === 1'b0 && count_index == at) cmp = 1'b1;

      if (done === 1'b1) begin
        dones++;
        length = clocks + 1;
      end

      if (abort != NO_ABORT && ramp_rst === 1'b0 && count_index == abort_at) begin
        if (abort == RESET) begin
          rst_n = 1'b0;
          #10 rst_n = 1'b1;
        end
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        other_before = lit_value ? code_dark : code_lit;
        clocks = 0;
        count_index = -1;
        count_clocks = 0;
        held = 0;
        abort = NO_ABORT;
        continue;
      end

      @(negedge clk);
      clocks++;
    end

    codes = lit_value ? code_lit : code_dark;
    code = codes[0];
    other_after = lit_value ? code_dark : code_lit;
    ok = (codes === {CHANNELS{8'(expected)}}) && (held == dwell_clocks) && (last_dwell >= dwell_clocks) &&
         (count_clocks == 256) && (dones == (lit_value ? 1 : 0)) &&
         (!lit_value || length == dwell_clocks + 259) && (other_after === other_before);
    detail = $sformatf("code %0d, expected %0d, dwell %0d clocks, count %0d clocks, length %0d clocks, done %0d",
                       code, expected, held, count_clocks, length, dones);
    if (codes !== {CHANNELS{code}}) detail = {detail, $sformatf(", channels disagree (%0h)", codes)};
    report(name, ok, detail);
    cmp = 1'b0;
  endtask

  initial begin
    bit ok;

    dwell_clocks = dut.DWELL_CLOCKS;
    $display("dwell parameter %0d clocks", dwell_clocks);

    // Reset values
    rst_n = 1'b0;
    idle(3);
    ok = (ramp_rst === 1'b1) && (code_dark === '0) && (code_lit === '0) && (latched === '0) && (done === 1'b0) &&
         (sel === 8'h80);
    report("reset_outputs", ok, $sformatf("ramp_rst %b, code_dark %0h, code_lit %0h, latched %b, done %b, sel %b",
                                          ramp_rst, code_dark, code_lit, latched, done, sel));
    rst_n = 1'b1;
    idle(4);

    // Gain decode, sel0 is 36 dB
    ok = 1'b1;
    for (int g = 0; g < 8; g++) begin
      gain = 3'(g);
      #1;
      if (sel !== (8'd1 << g)) ok = 1'b0;
    end
    gain = 3'd7;
    report("gain_decode", ok, "sel is one-hot with sel[gain] high");

    // Comparator already high
    convert("cmp_high_through_reset", 1'b1, HIGH, 0, 0);
    idle(5);
    convert("first_sample_at_count_0", 1'b1, DWELL_CLOCK, dwell_clocks - 2, 0);
    idle(5);
    convert("first_sample_at_count_1", 1'b1, DWELL_CLOCK, dwell_clocks - 1, 0);
    idle(5);

    // Crossings at the ends of the count
    convert("rise_at_count_0", 1'b1, COUNT_CLOCK, 0, 0);
    idle(5);
    convert("rise_at_count_1", 1'b1, COUNT_CLOCK, 1, 1);
    idle(5);
    convert("rise_at_count_2", 1'b1, COUNT_CLOCK, 2, 2);
    idle(5);
    convert("rise_at_count_253", 1'b1, COUNT_CLOCK, 253, 253);
    idle(5);
    convert("rise_at_count_254", 1'b1, COUNT_CLOCK, 254, 254);
    idle(5);
    convert("rise_at_count_255", 1'b1, COUNT_CLOCK, 255, 255);
    idle(5);
    convert("never_rises", 1'b1, NEVER, 0, 255);
    idle(5);

    // Frame register
    convert("dark_frame", 1'b0, COUNT_CLOCK, 100, 100);
    idle(5);

    // Back to back, each start one clock after done
    convert("back_to_back_1", 1'b1, COUNT_CLOCK, 100, 100);
    convert("back_to_back_2", 1'b1, COUNT_CLOCK, 100, 100);
    convert("back_to_back_3", 1'b0, COUNT_CLOCK, 100, 100);
    convert("back_to_back_4", 1'b1, COUNT_CLOCK, 100, 100);
    idle(5);

    // Start and reset in mid-count
    convert("restart_mid_count", 1'b1, COUNT_CLOCK, 100, 100, RESTART, 50);
    idle(5);
    convert("reset_mid_count", 1'b1, COUNT_CLOCK, 100, 100, RESET, 50);
    idle(5);

    report("done_one_clock", done_width_errors == 0, $sformatf("%0d wide pulses", done_width_errors));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5ms;
    $display("case timeout: FAIL (bench did not finish)");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
