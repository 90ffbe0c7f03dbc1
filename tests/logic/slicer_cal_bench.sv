`timescale 1ps / 1fs

module slicer_cal_bench;

  localparam real PERIOD_PS = 1250.0;
  localparam int  EDGES     = 80;
  localparam int  NEVER     = 1000;

  // a bit takes five logic cycles: one whose decisions carry the previous code, then four pairs
  localparam int  BIT_EDGES = 10;
  localparam int  CAL_FALL  = 6 * BIT_EDGES;
  localparam int  DONE_RISE = CAL_FALL + 2;

  localparam real SWEEP_FIRST_MV = -60.0;
  localparam real SWEEP_STEP_MV  = 0.13;
  localparam int  SWEEP_POINTS   = 924;

  // en_p, en_n, half_p and half_n as one vector, and its value at reset (trial code 0)
  localparam logic [11:0] RESET_DRIVE = 12'b00000_00000_01;

  logic       running = 1'b1;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       force_enable = 1'b0;
  logic [5:0] force_code = 6'd0;
  real        input_mv = 0.0;
  logic       q;
  logic [4:0] en_p;
  logic [4:0] en_n;
  logic       half_p;
  logic       half_n;
  logic       cal;
  logic [5:0] code;
  logic       flag;
  logic       done;

  logic [11:0] array_trace [0:EDGES];
  int          code_trace [0:EDGES];
  logic        cal_trace [0:EDGES];
  logic        done_trace [0:EDGES];
  logic        flag_trace [0:EDGES];
  logic        clean_trace [0:EDGES];
  logic        forced [0:EDGES];

  logic [11:0] reference_arrays [0:EDGES];
  int          reference_codes [0:EDGES];
  logic        reference_flags [0:EDGES];

  int    trials [6];
  int    sweep_held [SWEEP_POINTS];
  real   sweep_residual [SWEEP_POINTS];
  int    failures = 0;
  int    errors = 0;
  string first_error;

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
    .q        (q)
  );

  // stopping the clock ends the run without the line that $finish prints
  initial
    while (running)
      #(PERIOD_PS / 2.0) clk = ~clk;

  // reference threshold

  // arrays at the held code, half units off
  function automatic logic [11:0] held_drive(input int trim);
    logic [4:0] magnitude = 5'(trim < 0 ? -trim : trim);
    return trim > 0 ? {magnitude, 5'd0, 2'b00} : {5'd0, magnitude, 2'b00};
  endfunction

  // arrays at a trial code, with the half unit of the side that it trims
  function automatic logic [11:0] trial_drive(input int trim);
    return trim > 0 ? {5'(trim - 1), 5'd0, 2'b10} : {5'd0, 5'(-trim), 2'b01};
  endfunction

  function automatic string describe(input logic [11:0] drive);
    return $sformatf("en_p %0d en_n %0d half_p %b half_n %b", drive[11:7], drive[6:2], drive[1], drive[0]);
  endfunction

  function automatic real shift_mv(input real count, input real unit_mv, input real knee);
    return unit_mv * count / (1.0 + count / knee);
  endfunction

  function automatic real threshold_mv(input real offset, input logic [11:0] drive);
    real units_p = model.half_fraction_p * drive[1];
    real units_n = model.half_fraction_n * drive[0];
    for (int i = 0; i < 5; i++) begin
      if (drive[7 + i])
        units_p += model.weight_p[i];
      if (drive[2 + i])
        units_n += model.weight_n[i];
    end
    return offset
         + shift_mv(units_p, model.unit_p_mv, model.knee_p_units)
         - shift_mv(units_n, model.unit_n_mv, model.knee_n_units);
  endfunction

  function automatic real held_threshold(input real offset, input int trim);
    return threshold_mv(offset, held_drive(trim));
  endfunction

  function automatic real trial_threshold(input real offset, input int trim);
    return threshold_mv(offset, trial_drive(trim));
  endfunction

  function automatic int limited(input int trim);
    return trim < -31 ? -31 : trim;
  endfunction

  // the search over b, with a bit kept while the threshold of the trial is below zero
  function automatic int expected_search(input real offset);
    int b = 0;
    for (int i = 5; i >= 0; i--) begin
      trials[5 - i] = (b | (1 << i)) - 32;
      if (trial_threshold(offset, trials[5 - i]) < 0.0)
        b = b | (1 << i);
    end
    return limited(b - 32);
  endfunction

  function automatic real boundary_margin(input real offset);
    real margin = 1.0e9;
    real distance;
    for (int trim = -31; trim <= 31; trim++) begin
      distance = trial_threshold(offset, trim);
      distance = distance < 0.0 ? -distance : distance;
      if (distance < margin)
        margin = distance;
    end
    return margin;
  endfunction

  // offset that puts the trial thresholds of trim and trim + 1 either side of zero, equally far
  function automatic real offset_between(input int trim);
    return -(trial_threshold(0.0, trim) + trial_threshold(0.0, trim + 1)) / 2.0;
  endfunction

  // offset at which the trial threshold of trim is zero
  function automatic real offset_at(input int trim);
    return -trial_threshold(0.0, trim);
  endfunction

  function automatic logic in_range(input real offset);
    return held_threshold(offset, -31) <= 0.0 && held_threshold(offset, 31) >= 0.0;
  endfunction

  // half of the larger step next to the held code
  function automatic real half_step(input real offset, input int trim);
    real larger = 0.0;
    real step;
    for (int side = -1; side <= 1; side += 2) begin
      if (trim + side < -31 || trim + side > 31)
        continue;
      step = held_threshold(offset, trim + side) - held_threshold(offset, trim);
      step = step < 0.0 ? -step : step;
      if (step > larger)
        larger = step;
    end
    return larger / 2.0;
  endfunction

  function automatic logic end_code(input int trim);
    return trim == -31 || trim == 31;
  endfunction

  // case bookkeeping

  task automatic begin_case;
    errors = 0;
    first_error = "";
  endtask

  task automatic fail(input string detail);
    if (errors == 0)
      first_error = detail;
    errors++;
  endtask

  task automatic end_case(input string name);
    if (errors == 0) begin
      $display("pass  %s", name);
    end else begin
      failures++;
      $display("FAIL  %s (%0d errors, first: %s)", name, errors, first_error);
    end
  endtask

  // stimulus and traces

  function automatic logic [11:0] arrays();
    return {en_p, en_n, half_p, half_n};
  endfunction

  task automatic record(input int index);
    array_trace[index] = arrays();
    code_trace[index]  = int'($signed(code));
    cal_trace[index]   = cal;
    done_trace[index]  = done;
    flag_trace[index]  = flag;
    clean_trace[index] = !$isunknown({en_p, en_n, half_p, half_n, cal, code, flag, done});
  endtask

  task automatic check_reset_state(input string when);
    if ($isunknown({en_p, en_n, half_p, half_n, cal, code, flag, done}))
      fail($sformatf("%s: unknown output", when));
    else if (cal !== 1'b1 || code !== 6'd0 || done !== 1'b0 || flag !== 1'b0)
      fail($sformatf("%s: cal %b code %0d done %b flag %b", when, cal, $signed(code), done, flag));
    else if (arrays() !== RESET_DRIVE)
      fail($sformatf("%s: arrays at %s", when, describe(arrays())));
  endtask

  function automatic logic force_at(input int index, input int force_from, input int force_until);
    return index >= force_from && index < force_until;
  endfunction

  // force_enable is high for the edges force_from to force_until - 1, and during reset when force_from is 0
  task automatic run_search(input real offset, input int force_from, input int force_until);
    model.offset_mv = offset;
    force_enable = force_at(0, force_from, force_until);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    check_reset_state("in reset");
    rst_n = 1'b1;
    record(0);
    for (int index = 1; index <= EDGES; index++) begin
      forced[index] = force_enable;
      @(negedge clk);
      record(index);
      force_enable = force_at(index + 1, force_from, force_until);
    end
  endtask

  // outputs at every recorded edge against the reference search
  task automatic check_trace(input real offset, input string label);
    int          held = expected_search(offset);
    int          trial;
    logic [1:0]  halves;
    logic [11:0] wanted;
    for (int index = 0; index <= EDGES; index++) begin
      if (!clean_trace[index]) begin
        fail($sformatf("%s, edge %0d: unknown output", label, index));
        continue;
      end
      if (cal_trace[index] !== (index < CAL_FALL) || done_trace[index] !== (index >= DONE_RISE))
        fail($sformatf("%s, edge %0d: cal %b done %b", label, index, cal_trace[index], done_trace[index]));
      trial = index < CAL_FALL ? trials[index / BIT_EDGES] : held;
      if (index < CAL_FALL)
        wanted = trial_drive(trial);
      else if (forced[index] && index - 1 >= DONE_RISE)
        wanted = held_drive(limited(int'($signed(force_code))));
      else
        wanted = held_drive(held);

      // half_p and half_n follow the sign of the trial while cal is high
      halves = index < CAL_FALL ? {trial > 0, trial <= 0} : 2'b00;
      if (array_trace[index][1:0] !== halves)
        fail($sformatf("%s, edge %0d: half_p %b half_n %b with cal %b and trial code %0d", label, index,
                       array_trace[index][1], array_trace[index][0], cal_trace[index], trial));
      if (array_trace[index] !== wanted)
        fail($sformatf("%s, edge %0d: arrays at %s, expected %s", label, index,
                       describe(array_trace[index]), describe(wanted)));
      if (code_trace[index] != (index < CAL_FALL ? 0 : held))
        fail($sformatf("%s, edge %0d: code pins %0d, held %0d", label, index, code_trace[index], held));
      if (flag_trace[index] !== (index >= CAL_FALL && end_code(held)))
        fail($sformatf("%s, edge %0d: flag %b with code %0d", label, index, flag_trace[index], held));
    end
  endtask

  task automatic search_case_sweep;
    real offset;
    real margin;
    begin_case;
    for (int point = 0; point < SWEEP_POINTS; point++) begin
      offset = SWEEP_FIRST_MV + point * SWEEP_STEP_MV;
      margin = boundary_margin(offset);
      if (margin < 1.0e-6)
        fail($sformatf("offset %.3f mV lies %.2g mV from a code boundary", offset, margin));
      run_search(offset, NEVER, NEVER);
      check_trace(offset, $sformatf("offset %.3f mV", offset));
      sweep_held[point] = code_trace[EDGES];
      sweep_residual[point] = model.threshold_mv;
    end
    end_case("search over offsets from -60 to 60 mV in 0.13 mV steps");
  endtask

  // the model's threshold at the held code, decided with the half units off
  task automatic check_residual(input real offset, input int held, input real residual);
    real expected = held_threshold(offset, held);
    real bound = half_step(offset, held);
    if (residual > expected + 1.0e-6 || residual < expected - 1.0e-6)
      fail($sformatf("offset %.3f mV: model threshold %.4f mV, equation %.4f mV", offset, residual, expected));
    else if (residual > bound || residual < -bound)
      fail($sformatf("offset %.3f mV: residual %.4f mV at code %0d, outside %.4f mV", offset, residual, held, bound));
  endtask

  task automatic residual_case;
    real offset;
    int  checked = 0;
    begin_case;
    for (int point = 0; point < SWEEP_POINTS; point++) begin
      offset = SWEEP_FIRST_MV + point * SWEEP_STEP_MV;
      if (!in_range(offset))
        continue;
      checked++;
      check_residual(offset, sweep_held[point], sweep_residual[point]);
    end
    if (checked < 500)
      fail($sformatf("only %0d offsets within the trim range", checked));
    end_case("residual within half of the larger step next to the held code");
  endtask

  // offsets 0.05 mV either side of the one that puts the trial threshold of upper at zero, and
  // one 5 mV beyond it, where the search ends at -32, for the boundary at -31
  task automatic boundary_case(input string name, input int upper);
    real offsets [3];
    int  codes [3];
    int  runs = upper == -30 ? 3 : 2;
    offsets[0] = offset_at(upper) - 0.05;
    codes[0] = upper;
    offsets[1] = offset_at(upper) + 0.05;
    codes[1] = upper - 1;
    offsets[2] = offset_at(upper) + 5.0;
    codes[2] = -31;
    begin_case;
    for (int i = 0; i < runs; i++) begin
      if (expected_search(offsets[i]) != codes[i])
        fail($sformatf("offset %.3f mV gives code %0d in the reference, not %0d",
                       offsets[i], expected_search(offsets[i]), codes[i]));
      run_search(offsets[i], NEVER, NEVER);
      check_trace(offsets[i], $sformatf("offset %.3f mV", offsets[i]));
      if (in_range(offsets[i]))
        check_residual(offsets[i], code_trace[EDGES], model.threshold_mv);
    end
    end_case(name);
  endtask

  task automatic flag_case;
    real offsets [5];
    int  codes [5];
    codes = '{31, -31, -31, 30, -30};
    offsets[0] = -60.0;
    offsets[1] = 60.0;
    for (int i = 2; i < 5; i++)
      offsets[i] = offset_between(codes[i]);
    begin_case;
    foreach (offsets[i]) begin
      if (expected_search(offsets[i]) != codes[i])
        fail($sformatf("offset %.3f mV gives code %0d in the reference, not %0d",
                       offsets[i], expected_search(offsets[i]), codes[i]));
      run_search(offsets[i], NEVER, NEVER);
      check_trace(offsets[i], $sformatf("offset %.3f mV", offsets[i]));
    end
    end_case("flag at -31 and +31 only, beyond the range at both ends");
  endtask

  // decisions of the model at the edges 1 to 8 after release count for the top bit
  task automatic majority_case;
    logic [7:0] patterns [14];
    int         ones;
    logic       keep;
    patterns = '{8'b11111111, 8'b00000000, 8'b00011111, 8'b11111000, 8'b10101011, 8'b11010101,
                 8'b01110011, 8'b11110000, 8'b00001111, 8'b10101010, 8'b01010101, 8'b11000011,
                 8'b00111100, 8'b10010110};
    begin_case;
    foreach (patterns[p]) begin
      ones = $countones(patterns[p]);
      keep = ones >= 5;
      model.offset_mv = 0.0;
      @(negedge clk);
      rst_n = 1'b0;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      for (int index = 1; index <= BIT_EDGES; index++) begin
        // the two decisions that carry no vote go against the majority
        if (index <= 8)
          model.offset_mv = patterns[p][8 - index] ? -5.0 : 5.0;
        else
          model.offset_mv = keep ? 5.0 : -5.0;
        @(negedge clk);
      end
      if (arrays() !== trial_drive(keep ? 16 : -16))
        fail($sformatf("decisions %b, %0d of 8 high: arrays at %s, expected %s",
                       patterns[p], ones, describe(arrays()), describe(trial_drive(keep ? 16 : -16))));
    end
    end_case("top bit is a majority of eight decisions, four of eight rejects");
  endtask

  task automatic keep_reference(input real offset);
    run_search(offset, NEVER, NEVER);
    for (int index = 0; index <= EDGES; index++) begin
      reference_arrays[index] = array_trace[index];
      reference_codes[index]  = code_trace[index];
      reference_flags[index]  = flag_trace[index];
    end
  endtask

  task automatic force_case(input string name, input real offset, input logic [5:0] forced_code,
                            input int force_from, input int force_until);
    int seen = 0;
    force_code = 6'd0;
    keep_reference(offset);
    begin_case;
    force_code = forced_code;
    run_search(offset, force_from, force_until);
    check_trace(offset, name);
    for (int index = 0; index <= EDGES; index++) begin
      if (code_trace[index] != reference_codes[index] || flag_trace[index] !== reference_flags[index])
        fail($sformatf("edge %0d: code %0d flag %b, without force %0d %b", index, code_trace[index],
                       flag_trace[index], reference_codes[index], reference_flags[index]));
      if (index < CAL_FALL && array_trace[index] !== reference_arrays[index])
        fail($sformatf("edge %0d: arrays at %s during the search, without force %s",
                       index, describe(array_trace[index]), describe(reference_arrays[index])));
      if (array_trace[index] === held_drive(limited(int'($signed(forced_code)))))
        seen++;
    end
    if (force_until > DONE_RISE + 1 && seen == 0)
      fail("force_code never reached the arrays");
    force_code = 6'd0;
    force_enable = 1'b0;
    end_case(name);
  endtask

  task automatic cal_done_case;
    int cal_fall = -1;
    int done_rise = -1;
    int held;
    begin_case;
    run_search(12.0, NEVER, NEVER);
    held = expected_search(12.0);
    for (int index = 1; index <= EDGES; index++) begin
      if (cal_fall < 0 && cal_trace[index] === 1'b0)
        cal_fall = index;
      if (done_rise < 0 && done_trace[index] === 1'b1)
        done_rise = index;
      if (cal_fall >= 0 && cal_trace[index] !== 1'b0)
        fail($sformatf("cal high again at edge %0d", index));
      if (done_rise >= 0 && done_trace[index] !== 1'b1)
        fail($sformatf("done low again at edge %0d", index));
    end
    if (cal_fall < 0 || done_rise < 0)
      fail($sformatf("cal fell at edge %0d, done rose at edge %0d", cal_fall, done_rise));
    else if (done_rise - cal_fall != 2)
      fail($sformatf("cal fell at edge %0d, done rose at edge %0d, not two clk periods later",
                     cal_fall, done_rise));
    else
      for (int index = cal_fall; index <= done_rise; index++)
        if (array_trace[index] !== held_drive(held) || code_trace[index] != held)
          fail($sformatf("edge %0d: arrays at %s, code pins %0d, held %0d",
                         index, describe(array_trace[index]), code_trace[index], held));
    end_case("cal falls two clk periods before done, arrays hold the code between");
  endtask

  task automatic reset_case(input string name, input int reset_after, input real first_offset,
                            input real second_offset);
    begin_case;
    model.offset_mv = first_offset;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (reset_after) @(negedge clk);
    if (reset_after == CAL_FALL + 1 && (cal !== 1'b0 || done !== 1'b0))
      fail($sformatf("not between cal and done: cal %b done %b", cal, done));
    if (reset_after < CAL_FALL && (cal !== 1'b1 || arrays() === RESET_DRIVE))
      fail("search not under way");
    #1 rst_n = 1'b0;
    #1 check_reset_state("at reset");
    repeat (3) begin
      @(negedge clk);
      check_reset_state("while reset is low");
    end
    run_search(second_offset, NEVER, NEVER);
    check_trace(second_offset, "search after the reset");
    end_case(name);
  endtask

  task automatic noise_case;
    real offset;
    int  noiseless;
    int  held;
    begin_case;
    // 0.05 mV above the boundary between codes 4 and 5, so the last trial is decided by the noise
    offset = offset_at(5) + 0.05;
    noiseless = expected_search(offset);
    model.noise_mv = 0.4;
    model.noise_seed = 17;
    for (int run = 0; run < 5; run++) begin
      run_search(offset, NEVER, NEVER);
      held = code_trace[EDGES];
      if (done_trace[EDGES] !== 1'b1 || held < noiseless - 1 || held > noiseless + 1)
        fail($sformatf("run %0d: code %0d, noiseless %0d, done %b", run, held, noiseless, done_trace[EDGES]));
    end
    model.noise_mv = 0.0;
    end_case("noise of 0.4 mV near a code boundary, within one code");
  endtask

  initial begin : run
    // the sides differ, so that a trial on the wrong side moves the held code
    model.unit_p_mv     = 1.8;
    model.unit_n_mv     = 1.6;
    model.knee_p_units  = 50.0;
    model.knee_n_units  = 80.0;
    model.half_fraction_p = 0.5;
    model.half_fraction_n = 0.5;
    model.noise_mv      = 0.0;

    search_case_sweep();
    residual_case();
    flag_case();
    boundary_case("boundary between codes -1 and 0", 0);
    boundary_case("boundary between codes 0 and +1, trial +1 on the p-side half unit alone", 1);
    boundary_case("boundary between codes +30 and +31", 31);
    boundary_case("boundary between codes -31 and -30, and beyond -31", -30);
    majority_case();

    force_case("force high from reset through the search, force_code 3", 10.0, 6'd3, 0, NEVER);
    force_case("force raised in mid-search, force_code 3", 10.0, 6'd3, 25, NEVER);
    force_case("force raised after done and lowered, force_code 3", 10.0, 6'd3, 66, 72);
    force_case("force_code -32 limited to -31 on the arrays", 10.0, 6'b100000, 66, NEVER);

    cal_done_case();
    reset_case("reset in mid-search, then a new search", 33, -20.0, 10.0);
    reset_case("reset between cal falling and done rising, then a new search", CAL_FALL + 1, -60.0, 10.0);
    noise_case();

    $display("failures = %0d", failures);
    running = 1'b0;
  end

endmodule
