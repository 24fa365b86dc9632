// kr_ctrl with one input and one output vector for ngspice d_cosim
`timescale 1ns / 1ps

// The ranges ascend, so node k of a d_cosim port list is bit k here.
//   pins_in:  0 clk, 1 rst_n, 2 start, 3 lit, 4..6 gain[0..2], 7 cmp
//   pins_out: 0 ramp_rst, 1..8 sel[0..7], 9..16 code_dark[0..7], 17..24 code_lit[0..7], 25 done,
//             26 latched, 27 latched three clocks ago
module kr_ctrl_cosim (
    input  logic [0:7]  pins_in,
    output logic [0:27] pins_out
);

  logic [7:0] sel;
  logic [7:0] code_dark;
  logic [7:0] code_lit;

  kr_ctrl ctrl (
      .clk      (pins_in[0]),
      .rst_n    (pins_in[1]),
      .start    (pins_in[2]),
      .lit      (pins_in[3]),
      .gain     ({pins_in[6], pins_in[5], pins_in[4]}),
      .cmp      (pins_in[7]),
      .ramp_rst (pins_out[0]),
      .sel      (sel),
      .code_dark(code_dark),
      .code_lit (code_lit),
      .done     (pins_out[25])
  );

  // Latch markers
  // They read the write strobe inside kr_ctrl, because no port shows when a code lands. The decks time the
  // latch from the first and stop the transient on the second.
  logic       latched;
  logic [2:0] latched_delay;

  always_ff @(posedge pins_in[0] or negedge pins_in[1]) begin
    if (!pins_in[1]) begin
      latched       <= 1'b0;
      latched_delay <= '0;
    end else begin
      if (pins_in[2]) latched <= 1'b0;
      else if (ctrl.code_write) latched <= 1'b1;
      latched_delay <= {latched_delay[1:0], latched && !pins_in[2]};
    end
  end

  assign pins_out[26] = latched;
  assign pins_out[27] = latched_delay[2];

  for (genvar i = 0; i < 8; i++) begin : g_bits
    assign pins_out[1+i]  = sel[i];
    assign pins_out[9+i]  = code_dark[i];
    assign pins_out[17+i] = code_lit[i];
  end

endmodule
