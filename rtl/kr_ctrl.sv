// Conversion control of a kilnread channel or of a column of CHANNELS channels on one ramp.
// A start holds the ramp in reset for DWELL_CLOCKS clocks and then runs one 8-bit count of 256 clocks with
// the ramp free, shared by every channel.
// Each comparator passes its own two-flop synchroniser, and at its first high sample we latch the count
// delayed by the same two clocks into that channel's code_dark or code_lit (as lit said at start), so a
// crossing during count N reads N and a comparator high before the count reads 0. A comparator that never
// fires writes 255 at the end, and done marks the end of a lit conversion.

`timescale 1ns / 1ps

// The dwell covers aout's recovery from a full-scale ramp reset at 43 dB. With 7 pF of Miller capacitance
// (for the phase margin) aout comes within 0.25 LSB of its settled value 191 clocks after the reset at
// ss_hot (make backtoback, every leaf extracted), against 171 with 6 pF, so the dwell grew from 192 to 224
// clocks to keep its margin.
module kr_ctrl #(
    parameter int DWELL_CLOCKS = 224,
    parameter int CHANNELS = 1
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic                     lit,
    input  logic [2:0]               gain,
    input  logic [CHANNELS-1:0]      cmp,
    output logic                     ramp_rst,
    output logic [7:0]               sel,
    output logic [CHANNELS-1:0][7:0] code_dark,
    output logic [CHANNELS-1:0][7:0] code_lit,
    output logic [CHANNELS-1:0]      latched,
    output logic                     done
);

  localparam int DWELL_BITS = $clog2(DWELL_CLOCKS);

  typedef enum logic [1:0] {
    IDLE,
    DWELL,
    COUNT,
    FLUSH
  } state_t;

  state_t     state;
  logic [DWELL_BITS-1:0] dwell;
  logic [7:0] count;
  logic [7:0] count_d1;
  logic [7:0] count_d2;
  logic       flush_last;
  logic       lit_frame;
  logic       count_begins;
  logic       window;
  logic       closing;

  // Gain decode
  assign sel = 8'd1 << gain;

  // Latch window
  // The window runs two clocks past the count, so crossings at counts 254 and 255 still reach the latch.
  // count_d2 stays at 0 through the dwell, which turns a comparator already high into code 0.
  assign count_begins = !start && state == DWELL && dwell == DWELL_BITS'(DWELL_CLOCKS - 1);
  assign window       = state == COUNT || state == FLUSH;
  assign closing      = state == FLUSH && flush_last;

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      ramp_rst   <= 1'b1;
      dwell      <= '0;
      count      <= '0;
      count_d1   <= '0;
      count_d2   <= '0;
      flush_last <= 1'b0;
      lit_frame  <= 1'b0;
      done       <= 1'b0;
    end else begin
      count_d1 <= count;
      count_d2 <= count_d1;
      done     <= 1'b0;

      // A start always begins a fresh dwell, also in mid-count, because ramp_rst rises on this edge
      // and the level needs the full dwell from there.
      if (start) begin
        state     <= DWELL;
        ramp_rst  <= 1'b1;
        dwell     <= '0;
        count     <= '0;
        lit_frame <= lit;
      end else begin
        case (state)
          DWELL:
          if (count_begins) begin
            state    <= COUNT;
            ramp_rst <= 1'b0;
          end else begin
            dwell <= dwell + 1'b1;
          end

          COUNT:
          if (count == 8'hff) begin
            state      <= FLUSH;
            ramp_rst   <= 1'b1;
            flush_last <= 1'b0;
          end else begin
            count <= count + 8'd1;
          end

          FLUSH:
          if (flush_last) begin
            state <= IDLE;
            done  <= lit_frame;
          end else begin
            flush_last <= 1'b1;
          end

          default: ;
        endcase
      end
    end
  end

  // Channels
  // latched is high from the clock that writes the channel's code until the next start, so a chip or a
  // deck can read each code as soon as it lands, whatever order the channels cross in.
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : g_channel
    logic       cmp_meta;
    logic       cmp_sync;
    logic       found;
    logic       hit;
    logic       missed;
    logic       code_write;
    logic [7:0] code;
    logic [7:0] dark_code;
    logic [7:0] lit_code;
    logic       written;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        cmp_meta <= 1'b0;
        cmp_sync <= 1'b0;
      end else begin
        cmp_meta <= cmp[channel];
        cmp_sync <= cmp_meta;
      end
    end

    // First high sample
    assign hit        = cmp_sync && !found && window;
    assign missed     = !cmp_sync && !found && closing;
    assign code_write = (hit || missed) && !start;
    assign code       = hit ? count_d2 : 8'hff;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        found     <= 1'b0;
        dark_code <= '0;
        lit_code  <= '0;
        written   <= 1'b0;
      end else begin
        if (hit) found <= 1'b1;
        else if (count_begins) found <= 1'b0;

        if (code_write) begin
          if (lit_frame) lit_code <= code;
          else dark_code <= code;
        end

        if (code_write) written <= 1'b1;
        else if (start) written <= 1'b0;
      end
    end

    assign code_dark[channel] = dark_code;
    assign code_lit[channel]  = lit_code;
    assign latched[channel]   = written;
  end

endmodule
