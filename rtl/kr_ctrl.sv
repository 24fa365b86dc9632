// Conversion control of the kilnread channel.
// A start holds the ramp in reset for DWELL_CLOCKS clocks and then runs an 8-bit count of 256 clocks with the
// ramp free.
// The comparator passes a two-flop synchroniser, and at its first high sample we latch the count delayed by the
// same two clocks into code_dark or code_lit (as lit said at start), so a crossing during count N reads N and a
// comparator high before the count reads 0. A comparator that never fires writes 255 at the end, and done
// marks the end of a lit conversion.

`timescale 1ns / 1ps

// The dwell covers aout's recovery from a full-scale ramp reset at 43 dB. With 7 pF of Miller capacitance
// (for the phase margin) aout comes within 0.25 LSB of its settled value 191 clocks after the reset at
// ss_hot (make backtoback, every leaf extracted), against 171 with 6 pF, so the dwell grew from 192 to 224
// clocks to keep its margin.
module kr_ctrl #(
    parameter int DWELL_CLOCKS = 224
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       lit,
    input  logic [2:0] gain,
    input  logic       cmp,
    output logic       ramp_rst,
    output logic [7:0] sel,
    output logic [7:0] code_dark,
    output logic [7:0] code_lit,
    output logic       done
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
  logic       cmp_meta;
  logic       cmp_sync;
  logic       found;
  logic       flush_last;
  logic       lit_frame;
  logic       hit;
  logic       missed;
  logic       code_write;
  logic [7:0] code;

  // Gain decode
  assign sel = 8'd1 << gain;

  // Comparator synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // First high sample
  // The window runs two clocks past the count, so crossings at counts 254 and 255 still reach the latch.
  // count_d2 stays at 0 through the dwell, which turns a comparator already high into code 0.
  assign hit        = cmp_sync && !found && (state == COUNT || state == FLUSH);
  assign missed     = !cmp_sync && !found && state == FLUSH && flush_last;
  assign code_write = (hit || missed) && !start;
  assign code       = hit ? count_d2 : 8'hff;

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      ramp_rst   <= 1'b1;
      dwell      <= '0;
      count      <= '0;
      count_d1   <= '0;
      count_d2   <= '0;
      found      <= 1'b0;
      flush_last <= 1'b0;
      lit_frame  <= 1'b0;
      code_dark  <= '0;
      code_lit   <= '0;
      done       <= 1'b0;
    end else begin
      count_d1 <= count;
      count_d2 <= count_d1;
      done     <= 1'b0;

      if (hit) found <= 1'b1;

      if (code_write) begin
        if (lit_frame) code_lit <= code;
        else code_dark <= code;
      end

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
          if (dwell == DWELL_BITS'(DWELL_CLOCKS - 1)) begin
            state    <= COUNT;
            ramp_rst <= 1'b0;
            found    <= 1'b0;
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

endmodule
