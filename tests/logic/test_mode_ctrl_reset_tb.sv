`timescale 1ns / 1ps

module test_mode_ctrl_reset_tb;

  localparam int CASES = 4;
  localparam real RELEASE_NS = 50.0;

  // power-up cases: VDDC-good late, EN late, both low and released together, both low from time zero
  // with no event, as an initialised variable or a co-simulator's port holds them
  logic tck, tdi;
  logic [CASES-2:0] driven_en, driven_vddc_good;
  logic held_en = 1'b0;
  logic held_vddc_good = 1'b0;
  logic [CASES-1:0] en, vddc_good;
  logic [2:0] sel[CASES];
  logic [2:0] unknown[CASES];

  int samples = 0;
  int unknowns = 0;

  assign en = {held_en, driven_en};
  assign vddc_good = {held_vddc_good, driven_vddc_good};

  for (genvar index = 0; index < CASES; index++) begin : power_up
    test_mode_ctrl controller (
        .tck,
        .tdi,
        .en(en[index]),
        .vddc_good(vddc_good[index]),
        .sel(sel[index])
    );
  end

  // Icarus 13 gives $isunknown of a bit of an array element as 1 whatever its value, so each bit is compared
  function automatic logic [2:0] unknown_bits(input logic [2:0] value);
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      unknown_bits[bit_index] = value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1;
    end
  endfunction

  task automatic sample();
    samples++;
    for (int index = 0; index < CASES; index++) unknown[index] = unknown[index] | unknown_bits(sel[index]);
  endtask

  // tck stays low throughout, so every sample comes before the first edge
  initial begin
    tck = 1'b0;
    tdi = 1'b0;
    driven_en = 3'b001;
    driven_vddc_good = 3'b010;
    for (int index = 0; index < CASES; index++) unknown[index] = 3'b000;

    #1 sample();
    #(RELEASE_NS / 2) sample();
    #(RELEASE_NS / 2 - 2) sample();
    #1;
    driven_en = 3'b111;
    driven_vddc_good = 3'b111;
    held_en = 1'b1;
    held_vddc_good = 1'b1;
    #1 sample();
    #(RELEASE_NS) sample();
    #(RELEASE_NS) sample();

    for (int index = 0; index < CASES; index++) begin
      for (int bit_index = 0; bit_index < 3; bit_index++) begin
        if (unknown[index][bit_index]) begin
          unknowns++;
          $display("FAIL: power-up case %0d, sel[%0d] unknown", index, bit_index);
        end
      end
    end

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
