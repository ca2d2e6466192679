`timescale 1ns / 1ps

// vlnggen reorders the ports of its top module and d_cosim lists a vector's bits MSB first, so the instance
// connects tck, tdi, en, vddc_good and then sel2, sel1, sel0. en and vddc_good arrive inverted, from the first
// stage of their input buffers
module test_mode_cosim (
    input  wire [3:0] pins,
    output wire [2:0] sel
);

  test_mode_ctrl control (
      .tck(pins[3]),
      .tdi(pins[2]),
      .en(~pins[1]),
      .vddc_good(~pins[0]),
      .sel(sel)
  );

endmodule
