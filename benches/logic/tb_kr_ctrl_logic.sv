// Self-checking kr_ctrl bench around behavioural channels, driven by the model's vector file
`timescale 1ns / 1ps

module tb_kr_ctrl_logic #(
    parameter int CHANNELS = 1
);

  localparam int MAX_ROWS = 4096;
  localparam logic [1:0] FOLLOW = 2'd0;
  localparam logic [1:0] HIGH = 2'd1;
  localparam logic [1:0] NEVER = 2'd2;
  localparam int END = 0;
  localparam int DWELL = 1;
  localparam int COUNT = 2;
  localparam int FLUSH = 3;

  logic                           clk = 1'b0;
  logic                           rst_n = 1'b0;
  logic                           start = 1'b0;
  logic                           lit = 1'b0;
  logic [2:0]                     gain = 3'd7;
  logic [CHANNELS-1:0]            cmp;
  logic                           ramp_rst;
  logic [7:0]                     sel;
  logic [CHANNELS-1:0][7:0]       code_dark;
  logic [CHANNELS-1:0][7:0]       code_lit;
  logic [CHANNELS-1:0]            latched;
  logic                           done;
  logic [CHANNELS-1:0][1:0]       behaviour = '0;
  logic [CHANNELS-1:0][7:0][31:0] crossing_ps = '0;

  kr_ctrl #(.CHANNELS(CHANNELS)) dut (.*);

  for (genvar channel = 0; channel < CHANNELS; channel++) begin : g_channel
    kr_channel_stub stub (
        .ramp_rst   (ramp_rst),
        .sel        (sel),
        .behaviour  (behaviour[channel]),
        .crossing_ps(crossing_ps[channel]),
        .cmp        (cmp[channel])
    );
  end

  always #50 clk = ~clk;

  // Vector rows
  // A conversion takes one row for each channel, in channel order, and its rows share the name, gain, lit
  // and continuation.
  string            names[MAX_ROWS];
  int               gains[MAX_ROWS];
  int               lits[MAX_ROWS];
  int               thens[MAX_ROWS];
  int               ats[MAX_ROWS];
  int               codes[MAX_ROWS][CHANNELS];
  logic [1:0]       behaviours[MAX_ROWS][CHANNELS];
  logic [7:0][31:0] crossings[MAX_ROWS][CHANNELS];
  int               lines = 0;
  int               rows = 0;

  int                       errors = 0;
  int                       checks = 0;
  int                       dwell_clocks;
  int                       done_run = 0;
  int                       wide_dones = 0;
  logic [CHANNELS-1:0][7:0] dark_before = '0;
  logic [CHANNELS-1:0][7:0] lit_before = '0;

  // done pulse width
  always @(negedge clk) begin
    if (done === 1'b1) begin
      done_run++;
      if (done_run == 2) wide_dones++;
    end else begin
      done_run = 0;
    end
  end

  function automatic logic [1:0] behaviour_of(input string word);
    if (word == "follow") return FOLLOW;
    if (word == "high") return HIGH;
    if (word == "never") return NEVER;
    return 2'bxx;
  endfunction

  function automatic int then_of(input string word);
    if (word == "end") return END;
    if (word == "dwell") return DWELL;
    if (word == "count") return COUNT;
    if (word == "flush") return FLUSH;
    return -1;
  endfunction

  task automatic read_vectors(input string path);
    int         file;
    int         fields;
    int         channel;
    string      line;
    string      name;
    string      mode;
    string      then_word;
    int         values[5];
    int         times[8];
    int         then_value;
    logic [1:0] mode_value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vector file %s cannot be opened", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if (rows == MAX_ROWS) $fatal(1, "more than %0d conversions", MAX_ROWS);
      fields = $sscanf(line, "%s %d %d %d %s %s %d %d %d %d %d %d %d %d %d", name, values[0], values[1],
                       values[2], mode, then_word, values[3], times[0], times[1], times[2], times[3],
                       times[4], times[5], times[6], times[7]);
      if (fields != 15) $fatal(1, "vector row %0d has %0d fields: %s", lines + 1, fields, line);
      mode_value = behaviour_of(mode);
      if ($isunknown(mode_value)) $fatal(1, "vector row %0d: unknown behaviour %s", lines + 1, mode);
      then_value = then_of(then_word);
      if (then_value < 0) $fatal(1, "vector row %0d: unknown continuation %s", lines + 1, then_word);

      channel = lines % CHANNELS;
      if (channel == 0) begin
        names[rows] = name;
        gains[rows] = values[0];
        lits[rows] = values[1];
        thens[rows] = then_value;
        ats[rows] = values[3];
      end else if (name != names[rows] || values[0] != gains[rows] || values[1] != lits[rows] ||
                   then_value != thens[rows] || values[3] != ats[rows]) begin
        $fatal(1, "vector row %0d does not belong to conversion %s: %s", lines + 1, names[rows], line);
      end
      codes[rows][channel] = values[2];
      behaviours[rows][channel] = mode_value;
      for (int gain = 0; gain < 8; gain++) crossings[rows][channel][gain] = times[gain];
      lines++;
      if (channel == CHANNELS - 1) rows++;
    end
    $fclose(file);
    if (lines % CHANNELS != 0)
      $fatal(1, "%0d vector rows do not fill conversions of %0d channels", lines, CHANNELS);
  endtask

  // Clock where latched first shows after a conversion run to its end. A first high sample in count N
  // writes count N - 2 at the end of that count, so a crossing in count N shows three clocks after count N
  // begins (index dwell + N), and a comparator that never fires shows with done. A comparator high through
  // the dwell writes at the end of count 0.
  function automatic int latch_clock(input int row, input int channel);
    if (behaviours[row][channel] == HIGH) return dwell_clocks + 1;
    return dwell_clocks + 3 + codes[row][channel];
  endfunction

  function automatic string channel_name(input int channel);
    if (CHANNELS == 1) return "";
    return $sformatf(" channel %0d", channel);
  endfunction

  // One conversion from its start to the clock where the next start is set. Clock index 0 is the first
  // falling edge after the edge that samples start, so a conversion run to its end stops at index
  // dwell + 258, where done shows, and the next start is sampled one clock after the end.
  task automatic convert(input int row);
    int                       stop;
    int                       held;
    int                       counted;
    int                       dones;
    int                       done_at;
    int                       wrong_sel;
    int                       expected_held;
    int                       expected_counted;
    int                       latched_at[CHANNELS];
    int                       latched_falls[CHANNELS];
    logic [CHANNELS-1:0][7:0] own_at_latch;
    logic [CHANNELS-1:0][7:0] other_before;
    logic [7:0]               own;
    logic [7:0]               other;
    string                    problems;

    gain  = 3'(gains[row]);
    lit   = lits[row][0];
    start = 1'b1;
    @(negedge clk);

    // lit counts only with start, so it is inverted for the rest of the conversion
    start = 1'b0;
    lit   = ~lits[row][0];
    for (int channel = 0; channel < CHANNELS; channel++) begin
      behaviour[channel] = behaviours[row][channel];
      crossing_ps[channel] = crossings[row][channel];
      latched_at[channel] = -1;
      latched_falls[channel] = 0;
    end
    other_before = lits[row] ? code_dark : code_lit;
    problems = "";
    if (code_dark !== dark_before || code_lit !== lit_before)
      problems = $sformatf(" registers %0h and %0h after the start, were %0h and %0h", code_dark, code_lit,
                           dark_before, lit_before);
    if (latched !== '0) problems = {problems, $sformatf(" latched %b after the start", latched)};

    if (thens[row] == DWELL && ats[row] >= dwell_clocks)
      $fatal(1, "%s: a cut at clock %0d lies past the dwell of %0d clocks", names[row], ats[row],
             dwell_clocks);
    case (thens[row])
      DWELL:   stop = ats[row];
      COUNT:   stop = dwell_clocks + ats[row];
      FLUSH:   stop = dwell_clocks + 256 + ats[row];
      default: stop = dwell_clocks + 258;
    endcase

    held = 0;
    counted = 0;
    dones = 0;
    done_at = -1;
    wrong_sel = 0;
    for (int clocks = 0; clocks <= stop; clocks++) begin
      if (clocks > 0) @(negedge clk);
      if (ramp_rst === 1'b1 && counted == 0) held++;
      if (ramp_rst === 1'b0) counted++;
      if (done === 1'b1) begin
        dones++;
        done_at = clocks;
      end
      if (sel !== 8'd1 << gain) wrong_sel++;
      for (int channel = 0; channel < CHANNELS; channel++) begin
        if (latched[channel] === 1'b1 && latched_at[channel] < 0) begin
          latched_at[channel] = clocks;
          own_at_latch[channel] = lits[row] ? code_lit[channel] : code_dark[channel];
        end
        if (latched[channel] !== 1'b1 && latched_at[channel] >= 0) latched_falls[channel]++;
      end
    end

    for (int channel = 0; channel < CHANNELS; channel++) begin
      own = lits[row] ? code_lit[channel] : code_dark[channel];
      other = lits[row] ? code_dark[channel] : code_lit[channel];
      if (own !== 8'(codes[row][channel]))
        problems = {problems, $sformatf("%s code %0d, expected %0d", channel_name(channel), own,
                                        codes[row][channel])};
      if (other !== other_before[channel])
        problems = {problems, $sformatf("%s other register %0d, was %0d", channel_name(channel), other,
                                        other_before[channel])};
      if (latched_falls[channel] != 0)
        problems = {problems, $sformatf("%s latched fell before the next start", channel_name(channel))};
      if (thens[row] == END) begin
        if (latched_at[channel] != latch_clock(row, channel))
          problems = {problems, $sformatf("%s latched at clock %0d, expected %0d", channel_name(channel),
                                          latched_at[channel], latch_clock(row, channel))};
        else if (own_at_latch[channel] !== 8'(codes[row][channel]))
          problems = {problems, $sformatf("%s code %0d when latched rose", channel_name(channel),
                                          own_at_latch[channel])};
      end
    end
    dark_before = code_dark;
    lit_before = code_lit;

    if (thens[row] == END && lits[row]) begin
      if (dones != 1 || done_at != dwell_clocks + 258)
        problems = {problems, $sformatf(" done %0d times, last at clock %0d", dones, done_at)};
    end else if (dones != 0) begin
      problems = {problems, $sformatf(" done %0d times", dones)};
    end
    case (thens[row])
      DWELL: begin
        expected_held = stop + 1;
        expected_counted = 0;
      end
      COUNT: begin
        expected_held = dwell_clocks;
        expected_counted = ats[row] + 1;
      end
      default: begin
        expected_held = dwell_clocks;
        expected_counted = 256;
      end
    endcase
    if (held != expected_held)
      problems = {problems, $sformatf(" ramp_rst high %0d clocks before the count", held)};
    if (counted != expected_counted) problems = {problems, $sformatf(" count %0d clocks", counted)};
    if (wrong_sel != 0) problems = {problems, $sformatf(" sel wrong at %0d clocks", wrong_sel)};

    checks++;
    if (problems != "") begin
      errors++;
      $display("mismatch %s:%s", names[row], problems);
    end
  endtask

  initial begin
    string path;

    dwell_clocks = dut.DWELL_CLOCKS;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no vector file given (+vectors=PATH)");
    read_vectors(path);
    $display("channels = %0d", CHANNELS);
    $display("vectors = %0d", lines);
    $display("conversions = %0d", rows);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    for (int row = 0; row < rows; row++) begin
      convert(row);
      if (thens[row] == END) repeat (ats[row]) @(negedge clk);
    end

    if (wide_dones != 0) begin
      errors++;
      $display("mismatch done: %0d pulses wider than one clock", wide_dones);
    end
    $display("errors = %0d", errors);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
