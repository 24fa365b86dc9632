// Clocks from the start to the fall of ramp_rst in kr_ctrl_cosim, built as the product and with SHORT_DWELL
`timescale 1ns / 1ps

module tb_kr_ctrl_cosim_dwell;

  logic [0:21] pins_in;
  logic [0:30] short_out;
  logic [0:30] product_out;
  logic [0:3]  pads;
  integer      clocks;
  integer      short_fall;
  integer      product_fall;

  kr_ctrl_cosim #(.SHORT_DWELL(1'b1)) short_dwell (
      .pins_in(pins_in), .pins_out(short_out), .pins_out_b(pads[0]), .pins_out_c(pads[1])
  );
  kr_ctrl_cosim product (.pins_in(pins_in), .pins_out(product_out), .pins_out_b(pads[2]), .pins_out_c(pads[3]));

  // Gain 7, reset released, one start pulse over the rising edge that begins clock 0
  initial begin
    pins_in = '0;
    pins_in[4:6] = 3'b111;
    short_fall = -1;
    product_fall = -1;
    #220 pins_in[1] = 1'b1;
    for (clocks = 0; clocks < 400; clocks++) begin
      pins_in[2] = clocks == 0;
      #50 pins_in[0] = 1'b1;
      #50 pins_in[0] = 1'b0;
      if (!short_out[0] && short_fall < 0) short_fall = clocks;
      if (!product_out[0] && product_fall < 0) product_fall = clocks;
    end
    $display("kr_ctrl dwell parameter %0d clocks", product.g_ctrl.ctrl.DWELL_CLOCKS);
    $display("short dwell parameter %0d clocks", short_dwell.g_ctrl.ctrl.DWELL_CLOCKS);
    $display("short dwell fall after %0d clocks", short_fall);
    $display("product fall after %0d clocks", product_fall);
    $finish;
  end

endmodule
