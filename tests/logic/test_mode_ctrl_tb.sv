`timescale 1ns / 1ps

module test_mode_ctrl_tb;

  localparam logic [15:0] KEY = 16'hC3A5;
  localparam real PERIOD_NS = 10.0;
  localparam real SETTLE_NS = 20.0;
  localparam real ATEST_TOLERANCE = 0.03;
  localparam real ATEST_OFF_UA = 0.1;
  localparam real SELECTED_MIN_MA = 0.1;

  // masks of the bit positions flipped (15, 12, 8, 7, 3, 0) and of the lengths of a key cut short (15, 12, 8, 1)
  localparam logic [15:0] WRONG_BITS = 16'b1001_0001_1000_1001;
  localparam logic [15:0] SHORT_KEYS = 16'b1001_0001_0000_0010;

  localparam logic [3:0] COMMAND_OFF = 4'b0000;
  localparam logic [3:0] COMMAND_BIAS = 4'b0001;
  localparam logic [3:0] COMMAND_MODULATION = 4'b0010;
  localparam logic [3:0] COMMAND_TAP_A = 4'b0100;
  localparam logic [3:0] COMMAND_TAP_B = 4'b1100;

  localparam logic [2:0] SEL_OFF = 3'b000;
  localparam logic [2:0] SEL_BIAS = 3'b001;
  localparam logic [2:0] SEL_MODULATION = 3'b010;
  localparam logic [2:0] SEL_TAP_A = 3'b011;
  localparam logic [2:0] SEL_TAP_B = 3'b111;

  logic tck, tdi, en, vddc_good;
  logic [2:0] sel;

  logic [6:0] modset;
  logic [3:0] tcstart, tcslope;
  logic [4:0] apcset, ceilset;
  real temp_c, resp_a_per_w;
  real imod_ma, ibias_ma, icomp_ma, p_one_mw, p_zero_mw, atest_ua;

  int checks = 0;
  int failures = 0;

  test_mode_ctrl controller (
      .tck,
      .tdi,
      .en,
      .vddc_good,
      .sel
  );

  vcsel_driver_model model (
      .en,
      .modset,
      .tcstart,
      .tcslope,
      .apcset,
      .ceilset,
      .sel,
      .temp_c,
      .resp_a_per_w,
      .imod_ma,
      .ibias_ma,
      .icomp_ma,
      .p_one_mw,
      .p_zero_mw,
      .atest_ua
  );

  // tdi changes with the falling edge, as the flow's constraints assume
  task automatic shift(input logic [15:0] bits, input int count);
    for (int index = count - 1; index >= 0; index--) begin
      tdi = bits[index];
      #(PERIOD_NS / 2) tck = 1'b1;
      #(PERIOD_NS / 2) tck = 1'b0;
    end
  endtask

  task automatic command(input logic [3:0] code);
    shift(16'(code), 4);
  endtask

  task automatic enter(input logic [3:0] code);
    shift(KEY, 16);
    command(code);
  endtask

  task automatic reset_pulse();
    en = 1'b0;
    #(PERIOD_NS) en = 1'b1;
    #(PERIOD_NS);
  endtask

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic expect_sel(input logic [2:0] expected, input string what);
    check(sel === expected, $sformatf("%s: sel %b, expected %b", what, sel, expected));
  endtask

  // ATEST against a hundredth of the current that the expected selection names
  task automatic expect_selection(input logic [2:0] expected, input string what);
    real selected_ma;
    #(SETTLE_NS);
    expect_sel(expected, what);
    case (expected)
      SEL_BIAS: selected_ma = ibias_ma;
      SEL_MODULATION, SEL_TAP_A, SEL_TAP_B: selected_ma = imod_ma;
      default: selected_ma = 0.0;
    endcase
    if (expected == SEL_OFF) begin
      check(atest_ua <= ATEST_OFF_UA && atest_ua >= -ATEST_OFF_UA,
            $sformatf("%s: ATEST %.4g uA with the pin off", what, atest_ua));
    end else begin
      check(selected_ma >= SELECTED_MIN_MA,
            $sformatf("%s: selected current %.4g mA, too small to read", what, selected_ma));
      check(atest_ua >= (1.0 - ATEST_TOLERANCE) * 10.0 * selected_ma &&
            atest_ua <= (1.0 + ATEST_TOLERANCE) * 10.0 * selected_ma,
            $sformatf("%s: ATEST %.4g uA against %.4g mA / 100", what, atest_ua, selected_ma));
    end
  endtask

  // codes and temperature that keep each selected current below the modulation clamp
  task automatic operate(input real temp, input logic [6:0] modulation, input logic [3:0] start,
                         input logic [3:0] slope, input logic [4:0] monitor);
    temp_c = temp;
    modset = modulation;
    tcstart = start;
    tcslope = slope;
    apcset = monitor;
  endtask

  task automatic every_command();
    string where;
    where = $sformatf("%0.0f C, MODSET %0d, TCSTART %0d, TCSLOPE %0d, APCSET %0d", temp_c, modset, tcstart,
                      tcslope, apcset);
    enter(COMMAND_BIAS);
    expect_selection(SEL_BIAS, {where, ", bias"});
    command(COMMAND_MODULATION);
    expect_selection(SEL_MODULATION, {where, ", modulation"});
    command(COMMAND_TAP_A);
    expect_selection(SEL_TAP_A, {where, ", compensation on tap A"});
    command(COMMAND_TAP_B);
    expect_selection(SEL_TAP_B, {where, ", compensation on tap B"});
    command(COMMAND_OFF);
    expect_selection(SEL_OFF, {where, ", off"});
    command(COMMAND_TAP_A);
    expect_selection(SEL_TAP_A, {where, ", compensation on tap A after off, without the key"});
    command(COMMAND_OFF);
    expect_selection(SEL_OFF, {where, ", off again"});
  endtask

  function automatic bit valid(input logic [3:0] code);
    return code == COMMAND_OFF || code == COMMAND_BIAS || code == COMMAND_MODULATION ||
        code == COMMAND_TAP_A || code == COMMAND_TAP_B;
  endfunction

  function automatic logic [15:0] reversed(input logic [15:0] bits);
    for (int index = 0; index < 16; index++) reversed[index] = bits[15-index];
  endfunction

  // each low input resets the controller at once, and the key is needed again after it
  task automatic drop(input bit which, input string name);
    reset_pulse();

    shift(KEY >> 8, 8);
    if (which) vddc_good = 1'b0;
    else en = 1'b0;
    #(PERIOD_NS);
    vddc_good = 1'b1;
    en = 1'b1;
    shift(KEY, 8);
    command(COMMAND_BIAS);
    expect_selection(SEL_OFF, {name, " low in the middle of the key"});

    enter(COMMAND_BIAS);
    shift(16'(COMMAND_MODULATION) >> 2, 2);
    expect_sel(SEL_BIAS, {name, ": half a command keeps the selection"});
    if (which) vddc_good = 1'b0;
    else en = 1'b0;
    #1;
    expect_sel(SEL_OFF, {name, " low in the middle of a command, before the next edge"});
    #(PERIOD_NS);
    vddc_good = 1'b1;
    en = 1'b1;
    shift(16'(COMMAND_MODULATION), 2);
    expect_selection(SEL_OFF, {name, " low in the middle of a command, rest of the command"});
    command(COMMAND_MODULATION);
    expect_selection(SEL_OFF, {name, " low in the middle of a command, next command without the key"});

    enter(COMMAND_TAP_B);
    expect_selection(SEL_TAP_B, {name, ": compensation on tap B before the drop"});
    if (which) vddc_good = 1'b0;
    else en = 1'b0;
    #1;
    expect_sel(SEL_OFF, {name, " low with a selection, before the next edge"});
    enter(COMMAND_BIAS);
    expect_selection(SEL_OFF, {name, " held low while the key and a command are clocked"});
    vddc_good = 1'b1;
    en = 1'b1;
    #(PERIOD_NS);
    command(COMMAND_TAP_B);
    expect_selection(SEL_OFF, {name, " back high, command without the key"});
    enter(COMMAND_TAP_B);
    expect_selection(SEL_TAP_B, {name, " back high, key and compensation on tap B"});
  endtask

  initial begin
    #1ms;
    $display("FAIL: the bench did not finish");
    $fatal(1);
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);
    tck = 1'b0;
    tdi = 1'b0;
    en = 1'b0;
    vddc_good = 1'b0;
    ceilset = 5'd16;
    resp_a_per_w = 0.15;
    operate(27.0, 7'd32, 4'd15, 4'd0, 5'd7);

    // power-up
    #(PERIOD_NS) vddc_good = 1'b1;
    #(PERIOD_NS) en = 1'b1;
    expect_selection(SEL_OFF, "after power-up");

    // key and every command
    shift(KEY, 16);
    expect_selection(SEL_OFF, "key alone");
    command(COMMAND_BIAS);
    expect_selection(SEL_BIAS, "key and bias");
    command(COMMAND_OFF);
    expect_selection(SEL_OFF, "key, bias and off");
    reset_pulse();
    every_command();

    reset_pulse();
    operate(60.0, 7'd16, 4'd15, 4'd4, 5'd4);
    every_command();
    operate(27.0, 7'd32, 4'd15, 4'd0, 5'd7);

    // key wrong by one bit, then the right key
    for (int position = 0; position < 16; position++) begin
      if (!WRONG_BITS[position]) continue;
      reset_pulse();
      shift(KEY ^ (16'd1 << position), 16);
      command(COMMAND_BIAS);
      expect_selection(SEL_OFF, $sformatf("key with bit %0d wrong, then bias", position));
      enter(COMMAND_MODULATION);
      expect_selection(SEL_MODULATION, $sformatf("right key after bit %0d wrong, then modulation", position));
    end

    reset_pulse();
    shift(reversed(KEY), 16);
    command(COMMAND_BIAS);
    expect_selection(SEL_OFF, "key LSB first, then bias");

    // key cut short
    for (int length = 15; length > 0; length--) begin
      if (!SHORT_KEYS[length]) continue;
      reset_pulse();
      shift(KEY >> (16 - length), length);
      command(COMMAND_BIAS);
      expect_selection(SEL_OFF, $sformatf("first %0d bits of the key, then bias", length));
      command(COMMAND_MODULATION);
      expect_selection(SEL_OFF, $sformatf("first %0d bits of the key, then two commands", length));
    end

    // every invalid command leaves test mode until the key comes again
    reset_pulse();
    for (int code = 0; code < 16; code++) begin
      if (!valid(4'(code))) begin
        enter(COMMAND_BIAS);
        expect_selection(SEL_BIAS, $sformatf("bias before command %4b", 4'(code)));
        command(4'(code));
        expect_selection(SEL_OFF, $sformatf("invalid command %4b", 4'(code)));
        command(COMMAND_BIAS);
        expect_selection(SEL_OFF, $sformatf("bias without the key after command %4b", 4'(code)));
        command(COMMAND_TAP_A);
        expect_selection(SEL_OFF, $sformatf("tap A without the key after command %4b", 4'(code)));
        enter(COMMAND_MODULATION);
        expect_selection(SEL_MODULATION, $sformatf("key again after command %4b", 4'(code)));
        reset_pulse();
      end
    end

    // reset inputs
    drop(1'b0, "EN");
    drop(1'b1, "VDDC-good");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
