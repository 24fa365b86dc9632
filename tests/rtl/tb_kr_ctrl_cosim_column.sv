// kr_ctrl_cosim for a column of four channels, driven and read by the pin numbers of its header
`timescale 1ns / 1ps

module tb_kr_ctrl_cosim_column;

  localparam int C = 4;

  // Input pins
  localparam int CLK = 0;
  localparam int RST_N = 1;
  localparam int START = 2;
  localparam int LIT = 3;
  localparam int GAIN = 4;
  localparam int CMP = 7;
  localparam int FURTHER = 7 + C;
  localparam int LIT_AFTER = 9 + C;
  localparam int RESTART = 12 + C;
  localparam int RESTART_COUNT = 13 + C;

  // Output pins
  localparam int RAMP_RST = 0;
  localparam int SEL = 1;
  localparam int CODES = 9;
  localparam int DONE = 9 + 16 * C;
  localparam int LATCHED = 10 + 16 * C;
  localparam int LATCHED_LATE = 10 + 17 * C;
  localparam int ENDED = 11 + 17 * C;
  localparam int FINISHED = 12 + 17 * C;
  localparam int LAST_LATCHED_LATE = 13 + 17 * C;
  localparam int MARKERS = 5 + C;

  localparam int NEVER = -1;
  localparam int HIGH = -2;

  logic [0:20+C]    pins_in;
  logic [0:13+17*C] pins_out;

  kr_ctrl_cosim #(
      .SHORT_DWELL(1'b1),
      .CHANNELS   (C)
  ) wrapper (
      .pins_in   (pins_in),
      .pins_out  (pins_out[0:31]),
      .pins_out_b(pins_out[32:63]),
      .pins_out_c(pins_out[64:13+17*C])
  );

  // Crossing of each channel in each conversion: a count, NEVER or HIGH (already high at the start)
  int          plan[1:4][C];
  int          conversion = 0;
  int          clocks = -1;
  logic        ramp_was = 1'b1;
  logic [0:MARKERS-1] markers_was = '0;
  string       marker_names[MARKERS];

  function automatic int marker_pin(input int index);
    if (index < C) return LATCHED + index;
    case (index - C)
      0: return DONE;
      1: return LATCHED_LATE;
      2: return ENDED;
      3: return FINISHED;
      default: return LAST_LATCHED_LATE;
    endcase
  endfunction

  function automatic int code_of(input int channel, input bit lit_code);
    logic [7:0] code;
    for (int i = 0; i < 8; i++) code[i] = pins_out[CODES+16*channel+8*lit_code+i];
    return code;
  endfunction

  function automatic int one_hot_sel();
    int found = -1;
    for (int i = 0; i < 8; i++) begin
      if (pins_out[SEL+i] === 1'b1) found = (found == -1) ? i : -2;
      else if (pins_out[SEL+i] !== 1'b0) return -3;
    end
    return found;
  endfunction

  task automatic set_plan(input int number, input int first, input int second, input int third,
                          input int fourth);
    plan[number][0] = first;
    plan[number][1] = second;
    plan[number][2] = third;
    plan[number][3] = fourth;
  endtask

  task automatic comparators(input int number);
    for (int channel = 0; channel < C; channel++) pins_in[CMP+channel] = plan[number][channel] == HIGH;
  endtask

  // One clock, inputs set before the rising edge and outputs read at the falling edge
  task automatic clock();
    #50 pins_in[CLK] = 1'b1;
    #50 pins_in[CLK] = 1'b0;

    if (ramp_was === 1'b1 && pins_out[RAMP_RST] === 1'b0) begin
      conversion++;
      clocks = 0;
      $display("conversion %0d sel %0d", conversion, one_hot_sel());
    end else if (clocks >= 0) begin
      clocks++;
    end

    // Comparators cross in the middle of their count and fall once the ramp is reset
    if (pins_out[RAMP_RST] === 1'b0) begin
      for (int channel = 0; channel < C; channel++)
        if (plan[conversion][channel] == clocks) pins_in[CMP+channel] = 1'b1;
    end else if (ramp_was === 1'b0 && conversion < 4) begin
      comparators(conversion + 1);
    end
    ramp_was = pins_out[RAMP_RST];

    for (int index = 0; index < MARKERS; index++) begin
      if (pins_out[marker_pin(index)] === 1'b1 && markers_was[index] !== 1'b1)
        $display("conversion %0d %s rises at clock %0d", conversion, marker_names[index], clocks);
      markers_was[index] = pins_out[marker_pin(index)];
    end
    if (pins_out[ENDED] === 1'b1)
      for (int channel = 0; channel < C; channel++)
        $display("conversion %0d channel %0d codes %0d %0d", conversion, channel, code_of(channel, 1'b0),
                 code_of(channel, 1'b1));
  endtask

  task automatic reset_and_set(input int gain, input int further, input int lit_after, input bit restart,
                               input int restart_count);
    pins_in = '0;
    for (int i = 0; i < 3; i++) pins_in[GAIN+i] = gain[i];
    for (int i = 0; i < 2; i++) pins_in[FURTHER+i] = further[i];
    for (int i = 0; i < 3; i++) pins_in[LIT_AFTER+i] = lit_after[i];
    pins_in[RESTART] = restart;
    for (int i = 0; i < 8; i++) pins_in[RESTART_COUNT+i] = restart_count[i];
    comparators(conversion + 1);
    repeat (3) clock();
    pins_in[RST_N] = 1'b1;
    repeat (2) clock();
  endtask

  task automatic start_and_run(input bit lit, input int length);
    pins_in[START] = 1'b1;
    pins_in[LIT] = lit;
    clock();
    pins_in[START] = 1'b0;
    pins_in[LIT] = 1'b0;
    repeat (length) clock();
  endtask

  initial begin
    for (int channel = 0; channel < C; channel++) marker_names[channel] = $sformatf("latched%0d", channel);
    marker_names[C] = "done";
    marker_names[C+1] = "latched_late";
    marker_names[C+2] = "ended";
    marker_names[C+3] = "finished";
    marker_names[C+4] = "last_latched_late";
    $display("pins_in %0d pins_out %0d", $bits(pins_in), $bits(pins_out));

    // A dark and then a lit conversion at gain 5
    set_plan(1, 150, 30, 200, HIGH);
    set_plan(2, 10, 220, 77, NEVER);
    reset_and_set(5, 1, 1, 1'b0, 0);
    start_and_run(1'b0, 700);

    // A lit conversion cut short in count 100 by a dark one, at gain 2
    set_plan(3, 20, 60, 150, 80);
    set_plan(4, 5, 250, HIGH, 120);
    reset_and_set(2, 1, 0, 1'b1, 100);
    start_and_run(1'b1, 700);
    $finish;
  end

endmodule
