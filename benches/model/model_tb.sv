`timescale 1ns / 1ps

module model_tb;

  logic en;
  logic [6:0] modset;
  logic [3:0] tcstart, tcslope;
  logic [4:0] apcset, ceilset;
  logic [2:0] sel;
  real temp_c, resp_a_per_w;
  real imod_ma, ibias_ma, icomp_ma, p_one_mw, p_zero_mw, atest_ua;

  vcsel_driver_model dut (
      .en(en),
      .modset(modset),
      .tcstart(tcstart),
      .tcslope(tcslope),
      .apcset(apcset),
      .ceilset(ceilset),
      .sel(sel),
      .temp_c(temp_c),
      .resp_a_per_w(resp_a_per_w),
      .imod_ma(imod_ma),
      .ibias_ma(ibias_ma),
      .icomp_ma(icomp_ma),
      .p_one_mw(p_one_mw),
      .p_zero_mw(p_zero_mw),
      .atest_ua(atest_ua)
  );

  initial begin
    string points_path, results_path;
    int points, results, fields, count;
    int en_in, modset_in, tcstart_in, tcslope_in, apcset_in, ceilset_in, sel_in;
    real temp_in, resp_in;

    if (!$value$plusargs("points=%s", points_path)) $fatal(1, "model_tb: no +points file");
    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "model_tb: no +results file");
    points = $fopen(points_path, "r");
    if (points == 0) $fatal(1, "model_tb: cannot open %s", points_path);
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "model_tb: cannot write %s", results_path);

    // a line of +points is en modset tcstart tcslope apcset ceilset sel temp_c resp_a_per_w, and its line of
    // +results repeats it with the six outputs after it. the model loads its parameters at time 0
    #1;
    count = 0;
    while (!$feof(points)) begin
      fields = $fscanf(points, "%d %d %d %d %d %d %d %f %f\n", en_in, modset_in, tcstart_in, tcslope_in, apcset_in,
                       ceilset_in, sel_in, temp_in, resp_in);
      if (fields == 9) begin
        if (en_in < 0 || en_in > 1 || modset_in < 0 || modset_in > 127 || tcstart_in < 0 || tcstart_in > 15
            || tcslope_in < 0 || tcslope_in > 15 || apcset_in < 0 || apcset_in > 31 || ceilset_in < 0
            || ceilset_in > 31 || sel_in < 0 || sel_in > 7)
          $fatal(1, "model_tb: %s: a code out of range at point %0d", points_path, count);
        en = en_in[0];
        modset = modset_in[6:0];
        tcstart = tcstart_in[3:0];
        tcslope = tcslope_in[3:0];
        apcset = apcset_in[4:0];
        ceilset = ceilset_in[4:0];
        sel = sel_in[2:0];
        temp_c = temp_in;
        resp_a_per_w = resp_in;
        #1;
        $fdisplay(results, "%0d %0d %0d %0d %0d %0d %0d %.6g %.6g %.9g %.9g %.9g %.9g %.9g %.9g", en, modset, tcstart,
                  tcslope, apcset, ceilset, sel, temp_c, resp_a_per_w, imod_ma, ibias_ma, icomp_ma, p_one_mw,
                  p_zero_mw, atest_ua);
        count++;
      end else if (fields > 0) begin
        $fatal(1, "model_tb: %s: unreadable line after %0d points", points_path, count);
      end
    end
    $fclose(points);
    $fclose(results);
    $display("model_tb: %0d points", count);
    $finish;
  end

endmodule
