module slicer_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  input  logic       force_enable,
  input  logic [5:0] force_code,
  output logic [4:0] en_p,
  output logic [4:0] en_n,
  output logic       cal,
  output logic [5:0] code,
  output logic       flag,
  output logic       done
);

  localparam logic [5:0] CODE_MIN = 6'b100001;
  localparam logic [5:0] CODE_MAX = 6'b011111;

  logic       phase;
  logic [1:0] decisions;
  logic       deciding;
  logic [2:0] bit_index;
  logic [2:0] cycle;
  logic [2:0] votes;
  logic [5:0] kept;

  logic       keep;
  logic [5:0] bit_mask;
  logic [5:0] final_keep;
  logic [5:0] final_reject;
  logic [9:0] drive_next;

  function automatic logic [5:0] limited(input logic [5:0] value);
    return value == 6'b100000 ? CODE_MIN : value;
  endfunction

  // the search runs over b = code + 32, so code = b - 32 only flips the top bit
  function automatic logic [5:0] signed_code(input logic [5:0] b);
    return b ^ 6'b100000;
  endfunction

  function automatic logic [9:0] drive(input logic [5:0] value);
    return value[5] ? {5'd0, 5'd1 + ~value[4:0]} : {value[4:0], 5'd0};
  endfunction

  // clock enable and decision history
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= 1'b0;
      decisions <= 2'b00;
      deciding  <= 1'b0;
    end else begin
      phase     <= ~phase;
      decisions <= {decisions[0], q};
      deciding  <= !phase && cal && cycle == 3'd4;
    end
  end

  // five or more ones of eight votes, counting the pair read at this edge
  assign keep = votes >= 3'd5
             || (votes == 3'd4 && decisions != 2'b00)
             || (votes == 3'd3 && decisions == 2'b11);

  // search
  assign bit_mask     = 6'd1 << bit_index;
  assign final_keep   = signed_code(kept | 6'd1);
  assign final_reject = limited(signed_code(kept));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_index <= 3'd5;
      cycle     <= 3'd0;
      votes     <= 3'd0;
      kept      <= 6'd0;
      cal       <= 1'b1;
      code      <= 6'd0;
      flag      <= 1'b0;
      done      <= 1'b0;
    end else if (phase) begin
      if (!cal) begin
        done <= 1'b1;
      end else if (cycle == 3'd0) begin
        // this logic cycle carries decisions made with the previous code
        cycle <= 3'd1;
      end else if (!deciding) begin
        votes <= votes + {2'b00, decisions[1]} + {2'b00, decisions[0]};
        cycle <= cycle + 3'd1;
      end else begin
        votes <= 3'd0;
        cycle <= 3'd0;
        if (keep)
          kept <= kept | bit_mask;
        if (bit_index != 3'd0) begin
          bit_index <= bit_index - 3'd1;
        end else begin
          cal  <= 1'b0;
          code <= keep ? final_keep : final_reject;
          flag <= keep ? final_keep == CODE_MIN || final_keep == CODE_MAX
                       : final_reject == CODE_MIN;
        end
      end
    end
  end

  // array drive
  // the vote arrives last, so both of its outcomes are prepared and it only selects
  assign drive_next = cal && !deciding      ? {en_p, en_n}
                    : cal && bit_index != 0 ? (keep ? drive(signed_code(kept | bit_mask | bit_mask >> 1))
                                                    : drive(signed_code(kept | bit_mask >> 1)))
                    : cal                   ? (keep ? drive(final_keep) : drive(final_reject))
                    : done && force_enable  ? drive(limited(force_code))
                    :                         drive(code);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_p <= 5'd0;
      en_n <= 5'd0;
    end else begin
      {en_p, en_n} <= drive_next;
    end
  end

endmodule
