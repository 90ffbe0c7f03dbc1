`timescale 1ps / 1fs

module slicer_model_run;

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

  always #625 clk = ~clk;

  slicer_cal logic_under_test (
    .clk          (clk),
    .rst_n        (rst_n),
    .q            (q),
    .force_enable (1'b0),
    .force_code   (6'd0),
    .en_p         (en_p),
    .en_n         (en_n),
    .half_p       (half_p),
    .half_n       (half_n),
    .cal          (cal),
    .code         (code),
    .flag         (flag),
    .done         (done)
  );

  slicer_model model (
    .ck       (clk),
    .input_mv (0.0),
    .cal      (cal),
    .half_p   (half_p),
    .half_n   (half_n),
    .en_p     (en_p),
    .en_n     (en_n),
    .q        (q)
  );

  task automatic required(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: +%s=VALUE is missing", name);
      $fatal(1);
    end
  endtask

  // parameters of one sample
  initial begin
    real value;
    required("offset_mv", value);       model.offset_mv = value;
    required("unit_p_mv", value);       model.unit_p_mv = value;
    required("unit_n_mv", value);       model.unit_n_mv = value;
    required("knee_p_units", value);    model.knee_p_units = value;
    required("knee_n_units", value);    model.knee_n_units = value;
    required("half_fraction_p", value); model.half_fraction_p = value;
    required("half_fraction_n", value); model.half_fraction_n = value;
    required("noise_mv", value);        model.noise_mv = value;
    required("delay_5mv_ps", value);    model.delay_5mv_ps = value;
    required("regeneration_ps", value); model.regeneration_ps = value;
    required("noise_seed", value);      model.noise_seed = int'(value);

    // power-on reset as in the transistor testbench
    #4000 rst_n = 1'b1;
    fork
      wait (done);
      #200000 begin
        $display("error: the search did not end within 200 ns");
        $fatal(1);
      end
    join_any
    $display("model_code = %0d", $signed(code));
    $display("model_flag = %0d", flag);
    // residual offset: the threshold at the held code, without noise, once cal has fallen
    @(posedge clk);
    $display("model_residual_mv = %.4f", model.trim_threshold_mv(en_p, en_n, half_p, half_n));
    $finish;
  end

endmodule
