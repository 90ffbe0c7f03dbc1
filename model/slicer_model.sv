`timescale 1ps / 1fs

module slicer_model (
  input  logic       ck,
  input  real        input_mv,
  input  logic       cal,
  input  logic       half_p,
  input  logic       half_n,
  input  logic [4:0] en_p,
  input  logic [4:0] en_n,
  output logic       q
);

  // sample parameters, set by the testbench from block simulations
  real offset_mv       = 0.0;
  real unit_p_mv       = 1.6;
  real unit_n_mv       = 1.6;
  real knee_p_units    = 1.0e9;
  real knee_n_units    = 1.0e9;
  real half_fraction_p = 0.5;
  real half_fraction_n = 0.5;
  real noise_mv        = 0.0;
  real delay_5mv_ps    = 260.0;
  real regeneration_ps = 20.0;
  real weight_p [5]    = '{1.0, 2.0, 4.0, 8.0, 16.0};
  real weight_n [5]    = '{1.0, 2.0, 4.0, 8.0, 16.0};
  int  noise_seed      = 1;

  real threshold_mv;
  real overdrive_mv;
  real delay_ps;
  logic decision;

  initial q = 1'b0;

  function automatic real units(input logic [4:0] enable, input logic negative);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (enable[bit_index])
        sum += negative ? weight_n[bit_index] : weight_p[bit_index];
    return sum;
  endfunction

  // the charge that a bit injects is compressed as more units share the precharge window
  function automatic real shift_mv(input real count, input real unit_mv, input real knee);
    return unit_mv * count / (1.0 + count / knee);
  endfunction

  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
  endfunction

  // a half unit counts as its own fraction of a unit of its side, and is compressed with it
  function automatic real trim_threshold_mv(input logic [4:0] p, input logic [4:0] n,
                                            input logic hp, input logic hn);
    return offset_mv
         + shift_mv(units(p, 1'b0) + half_fraction_p * hp, unit_p_mv, knee_p_units)
         - shift_mv(units(n, 1'b1) + half_fraction_n * hn, unit_n_mv, knee_n_units);
  endfunction

  // decision at the rising clock edge with the trim set during precharge
  always @(posedge ck) begin
    threshold_mv = trim_threshold_mv(en_p, en_n, half_p, half_n);
    overdrive_mv = (cal ? 0.0 : input_mv) + noise_mv * gaussian() - threshold_mv;
    decision = overdrive_mv > 0.0;

    // regeneration from the overdrive, with a floor for an input exactly at the threshold
    delay_ps = delay_5mv_ps + regeneration_ps * $ln(5.0 / ((overdrive_mv < 0.0 ? -overdrive_mv : overdrive_mv) + 1.0e-6));
    q <= #(delay_ps) decision;
  end

endmodule
