// kr_ctrl with one input and one output vector for ngspice d_cosim, and the tester's start sequence
`timescale 1ns / 1ps

// The ranges ascend, so node k of a d_cosim port list is bit k here. With CHANNELS = C every index after
// cmp moves up by C - 1. The single channel (C = 1) has:
//   pins_in:  0 clk, 1 rst_n, 2 start, 3 lit, 4..6 gain[0..2], 7 cmp, 8..9 further starts (0 to 3),
//             10..12 lit of starts 2 to 4, 13 restart, 14..21 restart count[0..7]
//   pins_out: 0 ramp_rst, 1..8 sel[0..7], 9..16 code_dark[0..7], 17..24 code_lit[0..7], 25 done,
//             26 latched, 27 latched three clocks ago, 28 ended, 29 finished, 30 last conversion latched
//             three clocks ago
// A column (C channels) has:
//   pins_in:  0 clk, 1 rst_n, 2 start, 3 lit, 4..6 gain[0..2], 7..6+C cmp[0..C-1], 7+C..8+C further
//             starts, 9+C..11+C lit of starts 2 to 4, 12+C restart, 13+C..20+C restart count[0..7]
//   pins_out: 0 ramp_rst, 1..8 sel[0..7], then 16 bits for each channel k from 9+16k, code_dark[k][0..7]
//             and then code_lit[k][0..7], 9+16C done, 10+16C..9+17C latched[0..C-1], 10+17C every
//             channel latched three clocks ago, 11+17C ended, 12+17C finished, 13+17C last conversion
//             latched three clocks ago
// The Icarus shim of d_cosim passes 32 bits a port, so the outputs leave in three ports of at most 32 bits
// (pins_out, pins_out_b, pins_out_c), which d_cosim lists one after another. A port that the channels do not
// fill holds one bit, always low: two such bits follow the single channel's 31.
module kr_ctrl_cosim #(
    parameter bit SHORT_DWELL = 1'b0,
    parameter int CHANNELS = 1,
    localparam int PINS = 14 + 17 * CHANNELS,
    localparam int WIDTH_A = PINS < 32 ? PINS : 32,
    localparam int WIDTH_B = PINS <= 32 ? 1 : PINS < 64 ? PINS - 32 : 32,
    localparam int WIDTH_C = PINS <= 64 ? 1 : PINS - 64
) (
    input  logic [0:20+CHANNELS] pins_in,
    output logic [0:WIDTH_A-1]   pins_out,
    output logic [0:WIDTH_B-1]   pins_out_b,
    output logic [0:WIDTH_C-1]   pins_out_c
);

  localparam int FURTHER_PIN = 7 + CHANNELS;
  localparam int LITS_AFTER_PIN = FURTHER_PIN + 2;
  localparam int RESTART_PIN = LITS_AFTER_PIN + 3;
  localparam int DONE_PIN = 9 + 16 * CHANNELS;
  localparam int MARKER_PIN = DONE_PIN + 1 + CHANNELS;

  logic [0:PINS-1]          pins;
  logic                     clk;
  logic                     rst_n;
  logic                     start;
  logic                     lit;
  logic [CHANNELS-1:0]      cmp;
  logic [1:0]               further;
  logic [2:0]               lits_after;
  logic                     restart;
  logic [7:0]               restart_count;
  logic [7:0]               sel;
  logic [CHANNELS-1:0][7:0] code_dark;
  logic [CHANNELS-1:0][7:0] code_lit;
  logic [CHANNELS-1:0]      written;

  assign clk   = pins_in[0];
  assign rst_n = pins_in[1];
  assign further = {pins_in[FURTHER_PIN+1], pins_in[FURTHER_PIN]};
  assign lits_after = {pins_in[LITS_AFTER_PIN+2], pins_in[LITS_AFTER_PIN+1], pins_in[LITS_AFTER_PIN]};
  assign restart = pins_in[RESTART_PIN];
  for (genvar i = 0; i < 8; i++) begin : g_restart
    assign restart_count[i] = pins_in[RESTART_PIN+1+i];
  end
  for (genvar k = 0; k < CHANNELS; k++) begin : g_cmp
    assign cmp[k] = pins_in[7+k];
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
        .DWELL_CLOCKS(SHORT_DWELL_CLOCKS),
        .CHANNELS    (CHANNELS)
    ) ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .lit      (lit),
        .gain     ({pins_in[6], pins_in[5], pins_in[4]}),
        .cmp      (cmp),
        .ramp_rst (pins[0]),
        .sel      (sel),
        .code_dark(code_dark),
        .code_lit (code_lit),
        .latched  (written),
        .done     (pins[DONE_PIN])
    );
  end else begin : g_ctrl
    kr_ctrl #(
        .CHANNELS(CHANNELS)
    ) ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .lit      (lit),
        .gain     ({pins_in[6], pins_in[5], pins_in[4]}),
        .cmp      (cmp),
        .ramp_rst (pins[0]),
        .sel      (sel),
        .code_dark(code_dark),
        .code_lit (code_lit),
        .latched  (written),
        .done     (pins[DONE_PIN])
    );
  end

  // Markers
  // The decks time each latch from latched, read each code at ended, and stop the transient on the last
  // latch or on finished. ended reads the state inside kr_ctrl, because no port shows when a conversion
  // ends. A conversion cut short by a restart marks nothing. Every channel writes a code in a conversion
  // that runs to its end, so the late marker waits for all of them. A start clears the late marker's
  // delay line, because otherwise the last conversion's marker would rise on its start edge while the
  // latch of the one before is still on its way through.
  logic [CHANNELS-1:0] latched;
  logic [2:0]          latched_delay;
  logic                ended;
  logic                finished;
  logic                marked;

  assign marked  = !(restart && started == 2'd0);
  assign latched = marked ? written : '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      latched_delay <= '0;
      ended         <= 1'b0;
      finished      <= 1'b0;
    end else begin
      latched_delay <= start ? '0 : {latched_delay[1:0], &latched};
      ended <= ending && marked;
      if (ending && last) finished <= 1'b1;
    end
  end

  assign pins[MARKER_PIN]   = latched_delay[2];
  assign pins[MARKER_PIN+1] = ended;
  assign pins[MARKER_PIN+2] = finished;
  assign pins[MARKER_PIN+3] = latched_delay[2] && last;

  for (genvar i = 0; i < 8; i++) begin : g_bits
    assign pins[1+i] = sel[i];
  end
  for (genvar k = 0; k < CHANNELS; k++) begin : g_channel
    for (genvar i = 0; i < 8; i++) begin : g_bits
      assign pins[9+16*k+i]  = code_dark[k][i];
      assign pins[17+16*k+i] = code_lit[k][i];
    end
    assign pins[DONE_PIN+1+k] = latched[k];
  end

  // Output ports
  assign pins_out = pins[0:WIDTH_A-1];
  if (PINS > 32) begin : g_out_b
    assign pins_out_b = pins[32:31+WIDTH_B];
  end else begin : g_pad_b
    assign pins_out_b = '0;
  end
  if (PINS > 64) begin : g_out_c
    assign pins_out_c = pins[64:63+WIDTH_C];
  end else begin : g_pad_c
    assign pins_out_c = '0;
  end

endmodule
