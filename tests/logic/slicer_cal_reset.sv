`timescale 1ps / 1fs

module slicer_cal_reset;

  localparam real PERIOD_PS    = 1250.0;
  localparam int  RESET_CYCLES = 6;
  localparam int  RUN_CYCLES   = 100;
  localparam int  FORCE_CYCLE  = 80;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       force_enable;
  logic [5:0] force_code;
  real        input_mv = 0.0;
  logic       decision;
  logic       q;
  logic [4:0] en_p;
  logic [4:0] en_n;
  logic       half_p;
  logic       half_n;
  logic       cal;
  logic [5:0] code;
  logic       flag;
  logic       done;

  string      names [8] = '{"en_p", "en_n", "half_p", "half_n", "cal", "code", "flag", "done"};
  logic [5:0] unknown [8];
  realtime    first_seen [8];

  // q is unknown while reset is low, and comes from the model after release
  assign q = rst_n === 1'b1 ? decision : 1'bx;

  slicer_cal dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .q            (q),
    .force_enable (force_enable),
    .force_code   (force_code),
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
    .input_mv (input_mv),
    .cal      (cal),
    .half_p   (half_p),
    .half_n   (half_n),
    .en_p     (en_p),
    .en_n     (en_n),
    .q        (decision)
  );

  always #(PERIOD_PS / 2.0) clk = ~clk;

  function automatic logic [5:0] unknown_bits(input logic [5:0] value, input int width);
    logic [5:0] bits = 6'd0;
    for (int i = 0; i < width; i++)
      bits[i] = $isunknown(value[i]);
    return bits;
  endfunction

  function automatic string bit_list(input logic [5:0] bits);
    string text = "";
    for (int i = 5; i >= 0; i--)
      if (bits[i])
        text = {text, text == "" ? "" : " ", $sformatf("%0d", i)};
    return text;
  endfunction

  task automatic check_outputs;
    logic [5:0] found [8];
    found[0] = unknown_bits({1'b0, en_p}, 5);
    found[1] = unknown_bits({1'b0, en_n}, 5);
    found[2] = unknown_bits({5'd0, half_p}, 1);
    found[3] = unknown_bits({5'd0, half_n}, 1);
    found[4] = unknown_bits({5'd0, cal}, 1);
    found[5] = unknown_bits(code, 6);
    found[6] = unknown_bits({5'd0, flag}, 1);
    found[7] = unknown_bits({5'd0, done}, 1);
    for (int output_index = 0; output_index < 8; output_index++) begin
      if (found[output_index] != 6'd0 && unknown[output_index] == 6'd0)
        first_seen[output_index] = $realtime;
      unknown[output_index] |= found[output_index];
    end
  endtask

  initial begin : run
    int total;
    total = 0;
    foreach (unknown[i])
      unknown[i] = 6'd0;

    // reset with the clock running, and the registers and force inputs still unknown
    #100 rst_n = 1'b0;
    #1 check_outputs();
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_outputs();
    end

    rst_n = 1'b1;
    force_enable = 1'b0;
    force_code = 6'd3;
    for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
      @(negedge clk);
      check_outputs();
      if (cycle == FORCE_CYCLE)
        force_enable = 1'b1;
    end

    for (int output_index = 0; output_index < 8; output_index++) begin
      total += $countones(unknown[output_index]);
      if (unknown[output_index] != 6'd0)
        $display("unknown %s, bits %s, first at %.0f ps", names[output_index],
                 bit_list(unknown[output_index]), first_seen[output_index]);
    end
    $display("unknown_outputs = %0d", total);
    $finish(0);
  end

endmodule
