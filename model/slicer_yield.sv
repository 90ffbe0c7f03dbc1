`timescale 1ps / 1fs

module slicer_yield;

  localparam int TIMEOUT_CYCLES = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       q;
  logic [4:0] en_p;
  logic [4:0] en_n;
  logic       half_p;
  logic       half_n;
  logic       cal;
  logic [5:0] code;
  logic       flag;
  logic       done;
  real        input_mv = 0.0;

  always #625 clk = ~clk;

  slicer_cal logic_under_test (
    .clk,
    .rst_n,
    .q,
    .force_enable(1'b0),
    .force_code(6'd0),
    .en_p,
    .en_n,
    .half_p,
    .half_n,
    .cal,
    .code,
    .flag,
    .done
  );

  slicer_model model (
    .ck(clk),
    .input_mv,
    .cal,
    .half_p,
    .half_n,
    .en_p,
    .en_n,
    .q
  );

  int  draws = 10000;
  int  seed = 1;
  real limit_mv = 3.0;
  real offset_sigma_mv;
  real unit_sigma;
  string residual_path;
  int  residual_file = 0;

  // tallies
  int  passing = 0;
  int  flagged = 0;
  int  code_min = 31;
  int  code_max = -32;
  real code_sum = 0.0;
  real code_squares = 0.0;
  real residual_min = 1.0e9;
  real residual_max = -1.0e9;
  real residual_sum = 0.0;
  real residual_squares = 0.0;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "missing plusarg +%s", name);
    return value;
  endfunction

  function automatic real sigma(input real sum, input real squares, input int count);
    real variance = (squares - sum * sum / count) / (count - 1);
    return variance > 0.0 ? $sqrt(variance) : 0.0;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  initial begin
    // corner parameters
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("limit_mv=%f", limit_mv));
    model.unit_p_mv       = required("unit_p_mv");
    model.unit_n_mv       = required("unit_n_mv");
    model.knee_p_units    = required("knee_p_units");
    model.knee_n_units    = required("knee_n_units");
    model.half_fraction_p = required("half_fraction_p");
    model.half_fraction_n = required("half_fraction_n");
    model.noise_mv        = required("noise_mv");
    model.delay_5mv_ps    = required("delay_5mv_ps");
    model.regeneration_ps = required("regeneration_ps");
    offset_sigma_mv       = required("offset_sigma_mv");
    unit_sigma            = required("unit_sigma");
    model.noise_seed      = seed + 7919;  // a noise stream apart from the draws
    if (model.unit_p_mv <= 0.0 || model.unit_n_mv <= 0.0 || model.knee_p_units <= 0.0 || model.knee_n_units <= 0.0)
      $fatal(1, "units and knees must be positive");
    if (draws < 2)
      $fatal(1, "at least two draws are needed, +draws=%0d", draws);

    if ($value$plusargs("residuals=%s", residual_path)) begin
      residual_file = $fopen(residual_path, "w");
      if (residual_file == 0)
        $fatal(1, "cannot write %s", residual_path);
      $fwrite(residual_file, "draw,offset_mv,code,flag,residual_mv\n");
    end

    for (int draw = 0; draw < draws; draw++) begin
      int  held;
      int  cycles;
      real residual;

      // mismatch draw
      @(negedge clk);
      rst_n = 1'b0;
      model.offset_mv = offset_sigma_mv * gaussian();
      for (int k = 0; k < 5; k++) begin
        model.weight_p[k] = (2.0 ** k) * (1.0 + unit_sigma * gaussian() / $sqrt(2.0 ** k));
        model.weight_n[k] = (2.0 ** k) * (1.0 + unit_sigma * gaussian() / $sqrt(2.0 ** k));
      end

      // search
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      cycles = 0;
      while (!done) begin
        @(negedge clk);
        cycles++;
        if (cycles > TIMEOUT_CYCLES)
          $fatal(1, "draw %0d: done did not rise within %0d cycles", draw, TIMEOUT_CYCLES);
      end

      // the model has decided once more with the held code and the half units off
      @(negedge clk);
      held = int'($signed(code));
      residual = model.threshold_mv;

      if (residual >= -limit_mv && residual <= limit_mv)
        passing++;
      if (flag)
        flagged++;
      if (held < code_min)
        code_min = held;
      if (held > code_max)
        code_max = held;
      code_sum += held;
      code_squares += held * held;
      if (residual < residual_min)
        residual_min = residual;
      if (residual > residual_max)
        residual_max = residual;
      residual_sum += residual;
      residual_squares += residual * residual;
      if (residual_file != 0)
        $fwrite(residual_file, "%0d,%.6f,%0d,%0d,%.6f\n", draw, model.offset_mv, held, flag, residual);
    end

    if (residual_file != 0)
      $fclose(residual_file);

    // summary
    $display("draws = %0d", draws);
    $display("yield = %.6f", real'(passing) / draws);
    $display("code_min = %0d", code_min);
    $display("code_max = %0d", code_max);
    $display("code_sigma = %.4f", sigma(code_sum, code_squares, draws));
    $display("flag_rate = %.6f", real'(flagged) / draws);
    $display("residual_min_mv = %.4f", residual_min);
    $display("residual_max_mv = %.4f", residual_max);
    $display("residual_sigma_mv = %.4f", sigma(residual_sum, residual_squares, draws));
    $finish;
  end

endmodule
