module slicer_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  input  logic       force_enable,
  input  logic [5:0] force_code,
  output logic [4:0] en_p,
  output logic [4:0] en_n,
  output logic       half_p,
  output logic       half_n,
  output logic       cal,
  output logic [5:0] code,
  output logic       flag,
  output logic       done
);

  logic       phase;
  logic [4:0] cycle;
  logic [4:0] at_least;
  logic       first_decision;
  logic       last_decision;
  logic       deciding;
  logic       select_keep;
  logic       select_reject;
  logic       select_hold;
  logic       finish_keep;
  logic       finish_reject;
  logic [5:0] bit_mask;
  logic [5:0] kept;
  logic       searching;
  logic       finished;

  logic        keep;
  logic [11:0] keep_drive;
  logic [11:0] reject_drive;
  logic [11:0] after_drive;
  logic [5:0]  keep_code;
  logic [5:0]  reject_code;
  logic        keep_flag;
  logic        reject_flag;

  // logic cycles and decision count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= 1'b0;
      cycle          <= 5'b00001;
      at_least       <= 5'd0;
      first_decision <= 1'b0;
      last_decision  <= 1'b0;
    end else begin
      phase          <= ~phase;
      if (phase)
        cycle <= {cycle[3:0], cycle[4]};
      at_least       <= first_decision ? {4'd0, q} : at_least | {at_least[3:0] & {4{q}}, q};
      first_decision <= !phase && cycle[0];
      last_decision  <= phase && searching && cycle[3];
    end
  end

  // at_least[i] is high once i + 1 of the first seven decisions of the bit are ones, and q is the eighth
  assign keep = q ? at_least[3] : at_least[4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      deciding      <= 1'b0;
      select_keep   <= 1'b0;
      select_reject <= 1'b0;
      select_hold   <= 1'b1;
      finish_keep   <= 1'b0;
      finish_reject <= 1'b0;
    end else begin
      deciding      <= last_decision;
      select_keep   <= last_decision && keep;
      select_reject <= last_decision && !keep;
      select_hold   <= !last_decision && !finished && !(phase && !searching);
      finish_keep   <= last_decision && bit_mask[0] && keep;
      finish_reject <= last_decision && bit_mask[0] && !keep;
    end
  end

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_mask  <= 6'b100000;
      kept      <= 6'd0;
      searching <= 1'b1;
      cal       <= 1'b1;
      code      <= 6'd0;
      flag      <= 1'b0;
    end else begin
      if (deciding)
        bit_mask <= bit_mask >> 1;
      kept      <= kept | {6{select_keep}} & bit_mask;
      searching <= searching && !finish_keep && !finish_reject;
      cal       <= cal && !finish_keep && !finish_reject;
      // code and flag stay zero until the last decision loads them
      code      <= code | {6{finish_keep}} & keep_code | {6{finish_reject}} & reject_code;
      flag      <= flag || finish_keep && keep_flag || finish_reject && reject_flag;
    end
  end

  // cal and done are the pin copies of searching and finished, which feed the rest of the logic. The inputs
  // of each pair differ so that synthesis keeps both registers.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      finished <= 1'b0;
      done     <= 1'b0;
    end else if (phase) begin
      finished <= finished || !searching;
      done     <= done || !cal;
    end
  end

  // array drive
  slicer_cal_candidates candidates (
    .kept         (kept),
    .bit_mask     (bit_mask),
    .code         (code),
    .force_enable (force_enable),
    .force_code   (force_code),
    .keep_drive   (keep_drive),
    .reject_drive (reject_drive),
    .after_drive  (after_drive),
    .keep_code    (keep_code),
    .reject_code  (reject_code),
    .keep_flag    (keep_flag),
    .reject_flag  (reject_flag)
  );

  // the trial code at reset is 0, with the n-side half unit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_p   <= 5'd0;
      en_n   <= 5'd0;
      half_p <= 1'b0;
      half_n <= 1'b1;
    end else begin
      {en_p, en_n, half_p, half_n} <= {12{select_keep}} & keep_drive
                                    | {12{select_reject}} & reject_drive
                                    | {12{select_hold}} & {en_p, en_n, half_p, half_n}
                                    | {12{finished}} & after_drive;
    end
  end

endmodule

// synthesis keeps this module apart, so its slow cones, which the constraints time over more than one
// clk cycle, are not merged into the one-cycle selects of the array, code and flag registers.
(* keep_hierarchy *)
module slicer_cal_candidates (
  input  logic [5:0]  kept,
  input  logic [5:0]  bit_mask,
  input  logic [5:0]  code,
  input  logic        force_enable,
  input  logic [5:0]  force_code,
  output logic [11:0] keep_drive,
  output logic [11:0] reject_drive,
  output logic [11:0] after_drive,
  output logic [5:0]  keep_code,
  output logic [5:0]  reject_code,
  output logic        keep_flag,
  output logic        reject_flag
);

  localparam logic [5:0] CODE_MIN = 6'b100001;
  localparam logic [5:0] CODE_MAX = 6'b011111;

  function automatic logic [5:0] limited(input logic [5:0] value);
    return value == 6'b100000 ? CODE_MIN : value;
  endfunction

  // the search runs over b = code + 32, so code = b - 32 only flips the top bit
  function automatic logic [5:0] signed_code(input logic [5:0] b);
    return b ^ 6'b100000;
  endfunction

  // held code on the arrays, half units off
  function automatic logic [11:0] drive(input logic [5:0] value);
    return value[5] ? {5'd0, 5'd1 + ~value[4:0], 2'b00} : {value[4:0], 5'd0, 2'b00};
  endfunction

  // every bit under a one-hot mask
  function automatic logic [5:0] below(input logic [5:0] mask);
    return {1'b0, mask[5], |mask[5:4], |mask[5:3], |mask[5:2], |mask[5:1]};
  endfunction

  // a trial enables the half unit of the side that it trims, so the search compares the
  // threshold at code - 1/2. The lowest set bit of a trial is the one just under bit_mask,
  // so flipping every bit under bit_mask gives code - 1 without a carry, and its complement
  // gives the magnitude of a negative code. b = 32 is a trial only at reset.
  function automatic logic [11:0] trial_drive(input logic [5:0] b, input logic [5:0] under);
    logic [4:0] less;
    less = b[4:0] ^ under[4:0];
    return b[5] ? {less, 5'd0, 2'b10} : {5'd0, ~less, 2'b01};
  endfunction

  assign keep_code    = signed_code(kept | 6'd1);
  assign reject_code  = limited(signed_code(kept));
  assign keep_flag    = keep_code == CODE_MIN || keep_code == CODE_MAX;
  assign reject_flag  = reject_code == CODE_MIN;

  assign keep_drive   = bit_mask[0] ? drive(keep_code)
                                    : trial_drive(kept | bit_mask | bit_mask >> 1, below(bit_mask));
  assign reject_drive = bit_mask[0] ? drive(reject_code)
                                    : trial_drive(kept | bit_mask >> 1, below(bit_mask));
  assign after_drive  = force_enable ? drive(limited(force_code)) : drive(code);

endmodule
