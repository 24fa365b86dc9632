// Behavioural analog channel for the kr_ctrl logic bench
`timescale 1ns / 1ps

module kr_channel_stub #(
    parameter int RELEASE_PS = 20000
) (
    input  logic             ramp_rst,
    input  logic [7:0]       sel,
    input  logic [1:0]       behaviour,
    input  logic [7:0][31:0] crossing_ps,
    output logic             cmp
);

  localparam logic [1:0] FOLLOW = 2'd0;
  localparam logic [1:0] HIGH = 2'd1;
  localparam logic [1:0] NEVER = 2'd2;

  int unsigned rise_id = 0;
  int unsigned fall_id = 0;

  initial cmp = 1'b0;

  function automatic int gain_of(input logic [7:0] one_hot);
    for (int gain = 0; gain < 8; gain++) begin
      if (one_hot === 8'd1 << gain) return gain;
    end
    return -1;
  endfunction

  task automatic rise_after(input int unsigned id, input longint delay);
    fork
      begin
        #(delay * 1ps);
        if (id == rise_id && ramp_rst === 1'b0) cmp = 1'b1;
      end
    join_none
  endtask

  // The comparator falls a little after ramp_rst rises, because the ramp must first discharge. A fall on
  // the very edge that raises ramp_rst would race the synchroniser's sample of a crossing at count 255.
  task automatic fall_after(input int unsigned id);
    fork
      begin
        #(RELEASE_PS * 1ps);
        if (id == fall_id && behaviour != HIGH) cmp = 1'b0;
      end
    join_none
  endtask

  // New detector level, loaded while ramp_rst is high
  always @(behaviour) begin
    fall_id++;
    cmp = (behaviour == HIGH);
  end

  // Count start
  // The crossing time counts from this fall, which Icarus puts on the clock edge itself. On the chip
  // ramp_rst falls a clock-to-output and buffer delay later, so the bench keeps crossings clear of edges.
  always @(negedge ramp_rst) begin
    int gain;
    rise_id++;
    fall_id++;
    gain = gain_of(sel);
    if (gain < 0) begin
      // No single tap is connected, so the channel has no defined output
      cmp = 1'bx;
    end else if (behaviour == FOLLOW && $signed(crossing_ps[gain]) >= 0) begin
      rise_after(rise_id, longint'(crossing_ps[gain]));
    end
  end

  // Ramp reset
  always @(posedge ramp_rst) begin
    rise_id++;
    fall_id++;
    fall_after(fall_id);
  end

endmodule
