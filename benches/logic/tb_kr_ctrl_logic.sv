// Self-checking kr_ctrl bench around a behavioural channel, driven by the model's vector file
`timescale 1ns / 1ps

module tb_kr_ctrl_logic;

  localparam int MAX_ROWS = 4096;
  localparam logic [1:0] FOLLOW = 2'd0;
  localparam logic [1:0] HIGH = 2'd1;
  localparam logic [1:0] NEVER = 2'd2;
  localparam int END = 0;
  localparam int DWELL = 1;
  localparam int COUNT = 2;
  localparam int FLUSH = 3;

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic             start = 1'b0;
  logic             lit = 1'b0;
  logic [2:0]       gain = 3'd7;
  logic             cmp;
  logic             ramp_rst;
  logic [7:0]       sel;
  logic [7:0]       code_dark;
  logic [7:0]       code_lit;
  logic             done;
  logic [1:0]       behaviour = FOLLOW;
  logic [7:0][31:0] crossing_ps = '0;

  kr_ctrl dut (.*);
  kr_channel_stub channel (.*);

  always #50 clk = ~clk;

  // Vector rows
  string            names[MAX_ROWS];
  int               gains[MAX_ROWS];
  int               lits[MAX_ROWS];
  int               codes[MAX_ROWS];
  logic [1:0]       behaviours[MAX_ROWS];
  int               thens[MAX_ROWS];
  int               ats[MAX_ROWS];
  logic [7:0][31:0] crossings[MAX_ROWS];
  int               rows = 0;

  int               errors = 0;
  int               checks = 0;
  int               dwell_clocks;
  int               done_run = 0;
  int               wide_dones = 0;
  logic [7:0]       dark_before = '0;
  logic [7:0]       lit_before = '0;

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
    int    file;
    int    fields;
    string line;
    string name;
    string mode;
    string then_word;
    int    values[5];
    int    times[8];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vector file %s cannot be opened", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if (rows == MAX_ROWS) $fatal(1, "more than %0d vector rows", MAX_ROWS);
      fields = $sscanf(line, "%s %d %d %d %s %s %d %d %d %d %d %d %d %d %d", name, values[0], values[1],
                       values[2], mode, then_word, values[3], times[0], times[1], times[2], times[3],
                       times[4], times[5], times[6], times[7]);
      if (fields != 15) $fatal(1, "vector row %0d has %0d fields: %s", rows + 1, fields, line);
      behaviours[rows] = behaviour_of(mode);
      if ($isunknown(behaviours[rows])) $fatal(1, "vector row %0d: unknown behaviour %s", rows + 1, mode);
      thens[rows] = then_of(then_word);
      if (thens[rows] < 0) $fatal(1, "vector row %0d: unknown continuation %s", rows + 1, then_word);
      names[rows] = name;
      gains[rows] = values[0];
      lits[rows] = values[1];
      codes[rows] = values[2];
      ats[rows] = values[3];
      for (int gain = 0; gain < 8; gain++) crossings[rows][gain] = times[gain];
      rows++;
    end
    $fclose(file);
  endtask

  // One conversion from its start to the clock where the next start is set. Clock index 0 is the first
  // falling edge after the edge that samples start, so a conversion run to its end stops at index
  // dwell + 258, where done shows, and the next start is sampled one clock after the end.
  task automatic convert(input int row);
    int         stop;
    int         held;
    int         counted;
    int         dones;
    int         done_at;
    int         wrong_sel;
    int         expected_held;
    int         expected_counted;
    logic [7:0] other_before;
    logic [7:0] own;
    logic [7:0] other;
    string      problems;

    gain  = 3'(gains[row]);
    lit   = lits[row][0];
    start = 1'b1;
    @(negedge clk);

    // lit counts only with start, so it is inverted for the rest of the conversion
    start = 1'b0;
    lit   = ~lits[row][0];
    behaviour = behaviours[row];
    crossing_ps = crossings[row];
    other_before = lits[row] ? code_dark : code_lit;
    problems = "";
    if (code_dark !== dark_before || code_lit !== lit_before)
      problems = $sformatf(" registers %0d and %0d after the start, were %0d and %0d", code_dark, code_lit,
                           dark_before, lit_before);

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
    end

    own = lits[row] ? code_lit : code_dark;
    other = lits[row] ? code_dark : code_lit;
    dark_before = code_dark;
    lit_before = code_lit;
    if (own !== 8'(codes[row])) problems = {problems, $sformatf(" code %0d, expected %0d", own, codes[row])};
    if (other !== other_before)
      problems = {problems, $sformatf(" other register %0d, was %0d", other, other_before)};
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
    $display("vectors = %0d", rows);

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
