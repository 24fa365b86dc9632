// kr_ctrl with one input and one output vector for ngspice d_cosim, and the tester's start sequence
`timescale 1ns / 1ps

// The ranges ascend, so node k of a d_cosim port list is bit k here.
//   pins_in:  0 clk, 1 rst_n, 2 start, 3 lit, 4..6 gain[0..2], 7 cmp, 8..9 further starts (0 to 3),
//             10..12 lit of starts 2 to 4, 13 restart, 14..21 restart count[0..7]
//   pins_out: 0 ramp_rst, 1..8 sel[0..7], 9..16 code_dark[0..7], 17..24 code_lit[0..7], 25 done,
//             26 latched, 27 latched three clocks ago, 28 ended, 29 finished, 30 last conversion latched
//             three clocks ago
module kr_ctrl_cosim #(
    parameter bit SHORT_DWELL = 1'b0
) (
    input  logic [0:21] pins_in,
    output logic [0:30] pins_out
);

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       lit;
  logic [1:0] further;
  logic [2:0] lits_after;
  logic       restart;
  logic [7:0] restart_count;
  logic [7:0] sel;
  logic [7:0] code_dark;
  logic [7:0] code_lit;

  assign clk   = pins_in[0];
  assign rst_n = pins_in[1];
  assign further = {pins_in[9], pins_in[8]};
  assign lits_after = {pins_in[12], pins_in[11], pins_in[10]};
  assign restart = pins_in[13];
  for (genvar i = 0; i < 8; i++) begin : g_restart
    assign restart_count[i] = pins_in[14+i];
  end

  // Start sequence
  // The deck's start pin begins the first conversion. Each further one starts one clock after the end of
  // the one before, or, with restart, the second starts during count number restart_count of the first,
  // which it cuts short. Only the decks need this, so it lives here and not in kr_ctrl.
  logic [1:0] started;
  logic       chained;
  logic       ending;
  logic       cut;
  logic       last;

  assign ending  = g_ctrl.ctrl.state == g_ctrl.ctrl.FLUSH && g_ctrl.ctrl.flush_last;
  assign cut     = restart && started == 2'd0 && g_ctrl.ctrl.state == g_ctrl.ctrl.COUNT
                   && g_ctrl.ctrl.count == restart_count;
  assign start   = pins_in[2] || chained;
  assign lit     = pins_in[2] ? pins_in[3] : lits_after[started];
  assign last    = started == further;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started <= '0;
      chained <= 1'b0;
    end else begin
      chained <= 1'b0;
      if (start && chained) started <= started + 2'd1;
      if (!last && !chained && ((ending && !(restart && started == 2'd0)) || cut)) chained <= 1'b1;
    end
  end

  // Dwell
  // Every deck starts from the static channel's operating point, which has the ramp in reset and aout
  // settled, so the first dwell only has to outlast the reset release and the start, which come within
  // three clocks. The conversion benches take the image with SHORT_DWELL and so skip 19.2 us of a
  // circuit at rest. Back-to-back conversions keep kr_ctrl's own dwell, because there the ramp was just
  // reset from full scale and aout must recover.
  localparam int SHORT_DWELL_CLOCKS = 16;

  if (SHORT_DWELL) begin : g_ctrl
    kr_ctrl #(
        .DWELL_CLOCKS(SHORT_DWELL_CLOCKS)
    ) ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .lit      (lit),
        .gain     ({pins_in[6], pins_in[5], pins_in[4]}),
        .cmp      (pins_in[7]),
        .ramp_rst (pins_out[0]),
        .sel      (sel),
        .code_dark(code_dark),
        .code_lit (code_lit),
        .done     (pins_out[25])
    );
  end else begin : g_ctrl
    kr_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .lit      (lit),
        .gain     ({pins_in[6], pins_in[5], pins_in[4]}),
        .cmp      (pins_in[7]),
        .ramp_rst (pins_out[0]),
        .sel      (sel),
        .code_dark(code_dark),
        .code_lit (code_lit),
        .done     (pins_out[25])
    );
  end

  // Markers
  // They read the write strobe and state inside kr_ctrl, because no port shows when a code lands or a
  // conversion ends. The decks time the latch from latched, read each code at ended, and stop the
  // transient on the last latch or on finished. A conversion cut short by a restart marks nothing.
  logic       latched;
  logic [2:0] latched_delay;
  logic       ended;
  logic       finished;
  logic       marked;

  assign marked = !(restart && started == 2'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      latched       <= 1'b0;
      latched_delay <= '0;
      ended         <= 1'b0;
      finished      <= 1'b0;
    end else begin
      if (start) latched <= 1'b0;
      else if (g_ctrl.ctrl.code_write && marked) latched <= 1'b1;
      latched_delay <= {latched_delay[1:0], latched && !start};
      ended <= ending && marked;
      if (ending && last) finished <= 1'b1;
    end
  end

  assign pins_out[26] = latched;
  assign pins_out[27] = latched_delay[2];
  assign pins_out[28] = ended;
  assign pins_out[29] = finished;
  assign pins_out[30] = latched_delay[2] && last;

  for (genvar i = 0; i < 8; i++) begin : g_bits
    assign pins_out[1+i]  = sel[i];
    assign pins_out[9+i]  = code_dark[i];
    assign pins_out[17+i] = code_lit[i];
  end

endmodule
