`timescale 1ns / 1ps

module vcsel_driver_model #(
    parameter real PTAT_UA = 10.0,
    parameter real DAC_UA_PER_CODE = 1.5,
    parameter real KNEE_FIRST_C = 20.0,
    parameter real KNEE_LAST_C = 75.0,
    parameter real TAP_A_KNEE_C = -60.0,
    parameter real TAP_B_KNEE_C = -10.0,
    // 4.5 mV/C between the amplifier's inputs over R_START and the diode's VT/I, about 13.5 kohm
    parameter real COMP_SLOPE_UA_PER_C = 0.33,
    parameter real SHAPER_N1 = 2.0,
    // square law of the 2/4 um pair at about 25 uA/V^2, with 858 ohm a ladder step
    parameter real SHAPER_A_PER_STEP = 0.0172,
    parameter real SHAPER_B_PER_STEP2 = 3.7e-5,
    parameter real OUTPUT_RATIO = 100.0,
    parameter real BIAS_RATIO = 100.0,
    parameter real CEIL_BASE = 66.0,
    parameter real CEIL_STEP_UA = 2.5,
    parameter real CLAMP_SHARE = 0.25,
    parameter real CLAMP_RATIO = 3.0,
    parameter real APC_BASE_UA = 50.0,
    parameter real APC_STEP_UA = 37.1,
    parameter real VCSEL_ITH_MA = 0.8,
    parameter real VCSEL_ITH_MA_PER_C2 = 1e-4,
    parameter real VCSEL_ITH_T0_C = 20.0,
    parameter real VCSEL_SE_W_PER_A = 0.30,
    parameter real VCSEL_SE_T0_C = 25.0,
    parameter real VCSEL_SE_SPAN_C = 250.0
) (
    input  logic       en,
    input  logic [6:0] modset,
    input  logic [3:0] tcstart,
    input  logic [3:0] tcslope,
    input  logic [4:0] apcset,
    input  logic [4:0] ceilset,
    input  logic [2:0] sel,
    input  real        temp_c,
    input  real        resp_a_per_w,
    output real        imod_ma,
    output real        ibias_ma,
    output real        icomp_ma,
    output real        p_one_mw,
    output real        p_zero_mw,
    output real        atest_ua
);

  localparam int CASES = 18;
  localparam int TAP_A = 16;
  localparam int TAP_B = 17;
  localparam real T_REF_C = 27.0;
  localparam real KELVIN = 273.15;

  // ptat generator
  real ptat_ua, ptat_tc1, ptat_tc2;

  // compensation for each start code, then test taps a and b
  real knee_c[CASES];
  real comp_slope[CASES];
  real comp_curve[CASES];
  real comp_max_ua, comp_sharpness;

  // shaper for each slope code, each term quadratic in temperature
  real shaper_n1[16], shaper_a[16], shaper_b[16];
  real shaper_n1_tc[16], shaper_a_tc[16], shaper_b_tc[16];
  real shaper_n1_tc2[16], shaper_a_tc2[16], shaper_b_tc2[16];

  // dac, as a share of the ptat current at imod_ref
  real dac_weight[7];
  real dac_tc;

  // output mirror and bias sink, ratio against ln(reference / 100 uA)
  real output_ratio[4], output_ratio_tc[4];
  real bias_ratio[3];
  real bias_ratio_tc;

  // ceiling, clamp and the imod copy subtracted from the bias reference
  real ceil_base, ceil_step_ua, ceil_tc1, ceil_tc2;
  real clamp_share, clamp_ratio, clamp_droop, clamp_tc;
  real copy_gain;

  // monitor current target
  real apc_base_ua;
  real apc_bit_ua[5];
  real apc_tc1, apc_tc2;

  bit loaded;

  function automatic real nominal_knee(int index);
    if (index == TAP_A) return TAP_A_KNEE_C;
    if (index == TAP_B) return TAP_B_KNEE_C;
    return KNEE_FIRST_C + index * (KNEE_LAST_C - KNEE_FIRST_C) / 15.0;
  endfunction

  task automatic set_nominal();
    ptat_ua = PTAT_UA;
    ptat_tc1 = 0.0;
    ptat_tc2 = 0.0;
    for (int index = 0; index < CASES; index++) begin
      knee_c[index] = nominal_knee(index);
      comp_slope[index] = COMP_SLOPE_UA_PER_C;
      comp_curve[index] = 0.0;
    end
    comp_max_ua = 1.0e3;
    comp_sharpness = 8.0;
    for (int code = 0; code < 16; code++) begin
      shaper_n1[code] = SHAPER_N1;
      shaper_a[code] = SHAPER_A_PER_STEP * code;
      shaper_b[code] = SHAPER_B_PER_STEP2 * code * code;
      shaper_n1_tc[code] = 0.0;
      shaper_a_tc[code] = 0.0;
      shaper_b_tc[code] = 0.0;
      shaper_n1_tc2[code] = 0.0;
      shaper_a_tc2[code] = 0.0;
      shaper_b_tc2[code] = 0.0;
    end
    for (int bit_index = 0; bit_index < 7; bit_index++)
      dac_weight[bit_index] = DAC_UA_PER_CODE / PTAT_UA * (2.0 ** bit_index);
    dac_tc = 0.0;
    for (int term = 0; term < 4; term++) begin
      output_ratio[term] = term == 0 ? OUTPUT_RATIO : 0.0;
      output_ratio_tc[term] = 0.0;
    end
    for (int term = 0; term < 3; term++) bias_ratio[term] = term == 0 ? BIAS_RATIO : 0.0;
    bias_ratio_tc = 0.0;
    ceil_base = CEIL_BASE;
    ceil_step_ua = CEIL_STEP_UA;
    ceil_tc1 = 0.0;
    ceil_tc2 = 0.0;
    clamp_share = CLAMP_SHARE;
    clamp_ratio = CLAMP_RATIO;
    clamp_droop = 0.0;
    clamp_tc = 0.0;
    copy_gain = 1.0;
    apc_base_ua = APC_BASE_UA;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      apc_bit_ua[bit_index] = APC_STEP_UA * (2.0 ** bit_index);
    apc_tc1 = 0.0;
    apc_tc2 = 0.0;
  endtask

  // a file of 'name index value' lines sets every parameter once, in any order
  localparam int SLOTS = 240;
  bit set_slot[SLOTS];

  task automatic load(string path);
    int file, fields, index, slot, count;
    string name;
    real value;
    count = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vcsel_driver_model: cannot open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %d %f\n", name, index, value);
      if (fields == 3) begin
        slot = assign_parameter(name, index, value);
        if (set_slot[slot]) $fatal(1, "vcsel_driver_model: %s: %s %0d set twice", path, name, index);
        set_slot[slot] = 1;
        count++;
      end else if (fields > 0) begin
        $fatal(1, "vcsel_driver_model: %s: unreadable line after %0d values", path, count);
      end
    end
    $fclose(file);
    if (count != SLOTS) $fatal(1, "vcsel_driver_model: %s sets %0d values, the model has %0d", path, count, SLOTS);
  endtask

  function automatic int checked(string name, int index, int size);
    if (index < 0 || index >= size) $fatal(1, "vcsel_driver_model: %s index %0d out of range", name, index);
    return index;
  endfunction

  // returns the parameter's slot
  function automatic int assign_parameter(string name, int index, real value);
    if (name == "ptat_ua") begin
      void'(checked(name, index, 1));
      ptat_ua = value;
      return 0;
    end else if (name == "ptat_tc1") begin
      void'(checked(name, index, 1));
      ptat_tc1 = value;
      return 1;
    end else if (name == "ptat_tc2") begin
      void'(checked(name, index, 1));
      ptat_tc2 = value;
      return 2;
    end else if (name == "knee_c") begin
      knee_c[checked(name, index, CASES)] = value;
      return 3 + index;
    end else if (name == "comp_slope") begin
      comp_slope[checked(name, index, CASES)] = value;
      return 21 + index;
    end else if (name == "comp_curve") begin
      comp_curve[checked(name, index, CASES)] = value;
      return 39 + index;
    end else if (name == "comp_max_ua") begin
      void'(checked(name, index, 1));
      comp_max_ua = value;
      return 57;
    end else if (name == "comp_sharpness") begin
      void'(checked(name, index, 1));
      comp_sharpness = value;
      return 58;
    end else if (name == "shaper_n1") begin
      shaper_n1[checked(name, index, 16)] = value;
      return 59 + index;
    end else if (name == "shaper_a") begin
      shaper_a[checked(name, index, 16)] = value;
      return 75 + index;
    end else if (name == "shaper_b") begin
      shaper_b[checked(name, index, 16)] = value;
      return 91 + index;
    end else if (name == "shaper_n1_tc") begin
      shaper_n1_tc[checked(name, index, 16)] = value;
      return 107 + index;
    end else if (name == "shaper_a_tc") begin
      shaper_a_tc[checked(name, index, 16)] = value;
      return 123 + index;
    end else if (name == "shaper_b_tc") begin
      shaper_b_tc[checked(name, index, 16)] = value;
      return 139 + index;
    end else if (name == "shaper_n1_tc2") begin
      shaper_n1_tc2[checked(name, index, 16)] = value;
      return 155 + index;
    end else if (name == "shaper_a_tc2") begin
      shaper_a_tc2[checked(name, index, 16)] = value;
      return 171 + index;
    end else if (name == "shaper_b_tc2") begin
      shaper_b_tc2[checked(name, index, 16)] = value;
      return 187 + index;
    end else if (name == "dac_weight") begin
      dac_weight[checked(name, index, 7)] = value;
      return 203 + index;
    end else if (name == "dac_tc") begin
      void'(checked(name, index, 1));
      dac_tc = value;
      return 210;
    end else if (name == "output_ratio") begin
      output_ratio[checked(name, index, 4)] = value;
      return 211 + index;
    end else if (name == "output_ratio_tc") begin
      output_ratio_tc[checked(name, index, 4)] = value;
      return 215 + index;
    end else if (name == "bias_ratio") begin
      bias_ratio[checked(name, index, 3)] = value;
      return 219 + index;
    end else if (name == "bias_ratio_tc") begin
      void'(checked(name, index, 1));
      bias_ratio_tc = value;
      return 222;
    end else if (name == "ceil_base") begin
      void'(checked(name, index, 1));
      ceil_base = value;
      return 223;
    end else if (name == "ceil_step_ua") begin
      void'(checked(name, index, 1));
      ceil_step_ua = value;
      return 224;
    end else if (name == "ceil_tc1") begin
      void'(checked(name, index, 1));
      ceil_tc1 = value;
      return 225;
    end else if (name == "ceil_tc2") begin
      void'(checked(name, index, 1));
      ceil_tc2 = value;
      return 226;
    end else if (name == "clamp_share") begin
      void'(checked(name, index, 1));
      clamp_share = value;
      return 227;
    end else if (name == "clamp_ratio") begin
      void'(checked(name, index, 1));
      clamp_ratio = value;
      return 228;
    end else if (name == "clamp_droop") begin
      void'(checked(name, index, 1));
      clamp_droop = value;
      return 229;
    end else if (name == "clamp_tc") begin
      void'(checked(name, index, 1));
      clamp_tc = value;
      return 230;
    end else if (name == "copy_gain") begin
      void'(checked(name, index, 1));
      copy_gain = value;
      return 231;
    end else if (name == "apc_base_ua") begin
      void'(checked(name, index, 1));
      apc_base_ua = value;
      return 232;
    end else if (name == "apc_bit_ua") begin
      apc_bit_ua[checked(name, index, 5)] = value;
      return 233 + index;
    end else if (name == "apc_tc1") begin
      void'(checked(name, index, 1));
      apc_tc1 = value;
      return 238;
    end else if (name == "apc_tc2") begin
      void'(checked(name, index, 1));
      apc_tc2 = value;
      return 239;
    end
    $fatal(1, "vcsel_driver_model: unknown parameter %s", name);
    return 0;
  endfunction

  initial begin
    string path;
    set_nominal();
    if ($value$plusargs("vcsel_model_params=%s", path)) load(path);
    loaded = 1;
  end

  // currents in uA at the references, in mA at the pins
  function automatic real ptat_current(real temp);
    real delta = temp - T_REF_C;
    return ptat_ua * (temp + KELVIN) / (T_REF_C + KELVIN) * (1.0 + ptat_tc1 * delta + ptat_tc2 * delta * delta);
  endfunction

  function automatic real compensation_current(int index, real temp);
    real above, linear;
    if (temp <= knee_c[index]) return 0.0;
    above = temp - knee_c[index];
    linear = comp_slope[index] * above + comp_curve[index] * above * above;
    if (linear <= 0.0) return 0.0;
    return linear / ((1.0 + (linear / comp_max_ua) ** comp_sharpness) ** (1.0 / comp_sharpness));
  endfunction

  function automatic real shaped_current(int code, real icomp, real temp);
    real delta = temp - T_REF_C;
    real n1 = shaper_n1[code] + shaper_n1_tc[code] * delta + shaper_n1_tc2[code] * delta * delta;
    real a = shaper_a[code] + shaper_a_tc[code] * delta + shaper_a_tc2[code] * delta * delta;
    real b = shaper_b[code] + shaper_b_tc[code] * delta + shaper_b_tc2[code] * delta * delta;
    return n1 * icomp + a * icomp ** 1.5 + b * icomp * icomp;
  endfunction

  function automatic real dac_current(logic [6:0] code, real temp);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 7; bit_index++) if (code[bit_index]) sum += dac_weight[bit_index];
    return ptat_current(temp) * (1.0 + dac_tc * (temp - T_REF_C)) * sum;
  endfunction

  function automatic real ceiling_reference(logic [4:0] code, real temp);
    real delta = temp - T_REF_C;
    return ceil_step_ua * (ceil_base + code) * (1.0 + ceil_tc1 * delta + ceil_tc2 * delta * delta);
  endfunction

  function automatic real clamped(real total, real limit);
    real held;
    if (total <= limit) return total;
    held = limit - clamp_droop * (total - limit);
    return held > 0.0 ? held : 0.0;
  endfunction

  // the ratios are fitted from 1 uA up, so a smaller reference takes the ratio at 1 uA
  function automatic real level(real reference);
    return $ln((reference > 1.0 ? reference : 1.0) / 100.0);
  endfunction

  function automatic real output_current(real reference, real temp);
    real delta = temp - T_REF_C;
    real log_level = level(reference);
    real power = 1.0;
    real ratio = 0.0;
    for (int term = 0; term < 4; term++) begin
      ratio += (output_ratio[term] + output_ratio_tc[term] * delta) * power;
      power *= log_level;
    end
    return ratio * reference * 1e-3;
  endfunction

  function automatic real bias_current(real reference, real temp);
    real log_level = level(reference);
    real ratio = bias_ratio[0] * (1.0 + bias_ratio_tc * (temp - T_REF_C)) + bias_ratio[1] * log_level
                 + bias_ratio[2] * log_level * log_level;
    return ratio * reference * 1e-3;
  endfunction

  function automatic real monitor_target(logic [4:0] code, real temp);
    real delta = temp - T_REF_C;
    real sum = apc_base_ua;
    for (int bit_index = 0; bit_index < 5; bit_index++) if (code[bit_index]) sum += apc_bit_ua[bit_index];
    return sum * (1.0 + apc_tc1 * delta + apc_tc2 * delta * delta);
  endfunction

  function automatic real light(real current_ma, real threshold_ma, real efficiency);
    return current_ma > threshold_ma ? efficiency * (current_ma - threshold_ma) : 0.0;
  endfunction

  always @(en, modset, tcstart, tcslope, apcset, ceilset, sel, temp_c, resp_a_per_w, loaded) begin
    int index;
    real icomp, base, total, ceiling, limit, imod_ref, icomp_ref, bias_room, bias_max;
    real threshold, efficiency, average_mw, bias;

    // test taps take the amplifier's reference from the start code
    index = sel == 3'b011 ? TAP_A : sel == 3'b111 ? TAP_B : int'(tcstart);

    icomp = compensation_current(index, temp_c);
    base = dac_current(modset, temp_c);
    // imod_ref is a mirror's current, so it stays at zero whatever sign the fitted shaper gives
    total = base + shaped_current(tcslope, icomp, temp_c);
    if (total < 0.0) total = 0.0;

    ceiling = ceiling_reference(ceilset, temp_c);
    limit = clamp_ratio * clamp_share * ceiling * (1.0 + clamp_tc * (temp_c - T_REF_C));
    imod_ref = clamped(total, limit);
    icomp_ref = imod_ref > base ? imod_ref - base : 0.0;

    imod_ma = en ? output_current(imod_ref, temp_c) : 0.0;
    icomp_ma = en && imod_ref > 0.0 ? imod_ma * icomp_ref / imod_ref : 0.0;

    // the bias reaches the trimmed reference less the copy of imod_ref
    bias_room = ceiling - copy_gain * imod_ref;
    bias_max = bias_room > 0.0 ? bias_current(bias_room, temp_c) : 0.0;

    // the loop holds the mean light at the monitor target, and an open photodiode rails the bias
    threshold = VCSEL_ITH_MA + VCSEL_ITH_MA_PER_C2 * (temp_c - VCSEL_ITH_T0_C) * (temp_c - VCSEL_ITH_T0_C);
    efficiency = VCSEL_SE_W_PER_A * (1.0 - (temp_c - VCSEL_SE_T0_C) / VCSEL_SE_SPAN_C);
    if (resp_a_per_w > 0.0) begin
      average_mw = monitor_target(apcset, temp_c) * 1e-3 / resp_a_per_w;
      if (average_mw >= efficiency * imod_ma / 2.0) bias = average_mw / efficiency + threshold - imod_ma / 2.0;
      else bias = 2.0 * average_mw / efficiency + threshold - imod_ma;
      if (bias < 0.0) bias = 0.0;
      if (bias > bias_max) bias = bias_max;
    end else begin
      bias = bias_max;
    end
    ibias_ma = en ? bias : 0.0;

    p_one_mw = light(ibias_ma + imod_ma, threshold, efficiency);
    p_zero_mw = light(ibias_ma, threshold, efficiency);

    case (sel)
      3'b001: atest_ua = ibias_ma * 10.0;
      3'b010, 3'b011, 3'b111: atest_ua = imod_ma * 10.0;
      default: atest_ua = 0.0;
    endcase
    if (!en) atest_ua = 0.0;
  end

endmodule
