module slicer_cal_cosim (
  input  logic [9:0]  inputs,
  output logic [20:0] outputs
);

  slicer_cal slicer_cal (
    .clk          (inputs[9]),
    .rst_n        (inputs[8]),
    .q            (inputs[7]),
    .force_enable (inputs[6]),
    .force_code   (inputs[5:0]),
    .en_p         (outputs[20:16]),
    .en_n         (outputs[15:11]),
    .half_p       (outputs[10]),
    .half_n       (outputs[9]),
    .cal          (outputs[8]),
    .code         (outputs[7:2]),
    .flag         (outputs[1]),
    .done         (outputs[0])
  );

endmodule
