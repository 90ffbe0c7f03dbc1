module slicer_cal_test;

  localparam real    STEP_MV    = 1.5;
  localparam integer EDGES      = 80;
  localparam integer CAL_FALL   = 60;
  localparam integer DONE_RISE  = 62;
  localparam integer NEVER      = 1000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       q = 1'b0;
  logic       force_enable = 1'b0;
  logic [5:0] force_code = 6'd0;
  logic [4:0] en_p;
  logic [4:0] en_n;
  logic       half_p;
  logic       half_n;
  logic       cal;
  logic [5:0] code;
  logic       flag;
  logic       done;

  real    offset_mv = 0.0;
  logic   tie = 1'b0;

  integer array_trace [0:EDGES];
  integer reference [0:EDGES];
  integer code_trace [0:EDGES];
  logic   cal_trace [0:EDGES];
  logic   flag_trace [0:EDGES];
  logic   done_trace [0:EDGES];
  logic   both_trace [0:EDGES];
  logic   [1:0] half_trace [0:EDGES];
  logic   force_seen [0:EDGES];

  integer passed = 0;
  integer failed = 0;
  integer errors = 0;
  integer sweep_errors = 0;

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

  always #5 clk = ~clk;

  function automatic integer signed_value(input logic [5:0] value);
    integer result;
    result = value;
    if (value[5])
      result = result - 64;
    return result;
  endfunction

  function automatic integer array_code(input logic [4:0] positive, input logic [4:0] negative);
    integer result;
    result = positive;
    return result - negative;
  endfunction

  // code that the arrays stand for: a positive trial is code - 1 units and the p-side half unit
  function automatic integer trial_code();
    return array_code(en_p, en_n) + half_p;
  endfunction

  function automatic integer limited(input integer value);
    return value < -31 ? -31 : value;
  endfunction

  // largest code whose trial, half a step below it, still leaves the threshold below zero
  function automatic integer expected_code(input real offset);
    integer candidate;
    integer result;
    result = -32;
    for (candidate = -32; candidate <= 31; candidate = candidate + 1)
      if (offset + (candidate - 0.5) * STEP_MV < 0.0)
        result = candidate;
    return limited(result);
  endfunction

  // behavioural slicer with tied inputs: the trim raises the threshold by one step per unit and
  // half a step per half unit, it decides at each clk edge with the arrays as they were before
  // it, and a threshold of exactly zero alternates, so any vote counted with another code tips
  // the majority
  always @(posedge clk) begin : slicer
    real threshold;
    threshold = offset_mv + (array_code(en_p, en_n) + 0.5 * half_p - 0.5 * half_n) * STEP_MV;
    if (threshold == 0.0)
      tie = ~tie;
    q <= threshold < 0.0 || (threshold == 0.0 && tie);
  end

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      errors = errors + 1;
      if (errors <= 8)
        $display("  %s", what);
    end
  endtask

  task automatic begin_case;
    errors = 0;
  endtask

  task automatic end_case(input string name);
    if (errors == 0) begin
      passed = passed + 1;
      $display("pass  %s", name);
    end else begin
      failed = failed + 1;
      $display("FAIL  %s (%0d errors)", name, errors);
    end
  endtask

  task automatic record(input integer index);
    array_trace[index] = trial_code();
    code_trace[index]  = signed_value(code);
    cal_trace[index]   = cal;
    flag_trace[index]  = flag;
    done_trace[index]  = done;
    both_trace[index]  = en_p != 5'd0 && en_n != 5'd0 || half_p && en_n != 5'd0 || half_n && en_p != 5'd0;
    half_trace[index]  = {half_p, half_n};
  endtask

  task automatic check_reset_state(input string when);
    check((^{en_p, en_n, half_p, half_n, cal, code, flag, done}) !== 1'bx, {when, ": outputs unknown"});
    check(cal === 1'b1, {when, ": cal low"});
    check(code === 6'd0 && flag === 1'b0 && done === 1'b0, {when, ": code, flag or done not cleared"});
    check(en_p === 5'd0 && en_n === 5'd0, {when, ": arrays not at code 0"});
    check(half_p === 1'b0 && half_n === 1'b1, {when, ": half units not at trial code 0"});
  endtask

  // reset, then release between clk edges
  task automatic start(input real offset, input logic forced);
    offset_mv    = offset;
    force_enable = forced;
    @(negedge clk);
    #2 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check_reset_state("in reset");
    #2 rst_n = 1'b1;
  endtask

  // record the outputs after each clk edge of a search;
  // force_enable is high at the edges force_from .. force_until - 1, and at reset when force_from < 0
  task automatic search(input real offset, input integer force_from, input integer force_until);
    integer index;
    start(offset, force_from < 0);
    record(0);
    force_seen[0] = force_enable;
    for (index = 1; index <= EDGES; index = index + 1) begin
      force_seen[index] = force_enable;
      @(negedge clk);
      record(index);
      if (index + 1 == force_from)
        force_enable = 1'b1;
      if (index + 1 == force_until)
        force_enable = 1'b0;
    end
  endtask

  // timing and results of a recorded search; arrays after the search follow force and force_code
  task automatic check_search(input integer expected, input logic compare_reference);
    integer index;
    integer wanted;
    string  at;
    for (index = 0; index <= EDGES; index = index + 1) begin
      $sformat(at, "edge %0d", index);
      check(cal_trace[index] === (index < CAL_FALL), {at, ": cal"});
      check(done_trace[index] === (index >= DONE_RISE), {at, ": done"});
      check(!both_trace[index], {at, ": both arrays driven"});
      if (index < CAL_FALL) begin
        check(half_trace[index] === (array_trace[index] > 0 ? 2'b10 : 2'b01), {at, ": half units of the trial"});
        check(code_trace[index] == 0 && flag_trace[index] === 1'b0, {at, ": code pins before the end"});
        if (compare_reference)
          check(array_trace[index] == reference[index], {at, ": arrays left the trial code"});
      end else begin
        check(half_trace[index] === 2'b00, {at, ": half units after the search"});
        check(code_trace[index] == expected, {at, ": held code"});
        check(flag_trace[index] === (expected == 31 || expected == -31), {at, ": flag"});
        // force acts from the first clk edge after done
        wanted = force_seen[index] && index > DONE_RISE ? limited(signed_value(force_code)) : expected;
        check(array_trace[index] == wanted, {at, ": arrays after the search"});
      end
      if (index > 0 && index < CAL_FALL) begin
        if (index % 10 == 0)
          check(array_trace[index] != array_trace[index - 1], {at, ": trial code not applied"});
        else
          check(array_trace[index] == array_trace[index - 1], {at, ": arrays moved between trials"});
      end
    end
  endtask

  task automatic search_case(input real offset);
    string name;
    $sformat(name, "search, offset %0.2f mV, code %0d", offset, expected_code(offset));
    begin_case;
    search(offset, NEVER, NEVER);
    check_search(expected_code(offset), 1'b0);
    end_case(name);
  endtask

  task automatic keep_reference(input real offset);
    integer index;
    force_code = 6'd0;
    search(offset, NEVER, NEVER);
    for (index = 0; index <= EDGES; index = index + 1)
      reference[index] = array_trace[index];
  endtask

  task automatic force_case(input string name, input real offset, input integer forced,
                            input integer force_from, input integer force_until);
    keep_reference(offset);
    begin_case;
    force_code = forced[5:0];
    search(offset, force_from, force_until);
    check_search(expected_code(offset), 1'b1);
    end_case(name);
  endtask

  task automatic apply_force(input integer forced, input integer expected);
    string at;
    force_code = forced[5:0];
    @(negedge clk);
    $sformat(at, "force_code %0d", forced);
    check(array_code(en_p, en_n) == limited(forced), {at, ": arrays"});
    check(half_p === 1'b0 && half_n === 1'b0, {at, ": half units"});
    check(signed_value(code) == expected, {at, ": code pins"});
    check(!(en_p != 5'd0 && en_n != 5'd0), {at, ": both arrays driven"});
  endtask

  initial begin : run
    real    offset;
    integer held;
    integer index;
    string  at;

    // reset
    begin_case;
    rst_n = 1'b0;
    force_enable = 1'b1;
    force_code = 6'd17;
    repeat (2) @(negedge clk);
    check_reset_state("reset with force high");
    force_enable = 1'b0;
    end_case("reset state, force high");

    // searches
    search_case(0.0);
    search_case(0.75);
    search_case(-0.75);
    search_case(-0.8);
    search_case(10.0);
    search_case(-10.0);
    search_case(-4.5);
    search_case(4.5);
    search_case(20.25);
    search_case(-33.75);
    search_case(-46.5);
    search_case(-47.0);
    search_case(-60.0);
    search_case(44.5);
    search_case(45.0);
    search_case(46.5);
    search_case(60.0);
    search_case(45.75);
    search_case(-45.75);
    search_case(-45.8);

    begin_case;
    sweep_errors = 0;
    for (offset = -50.0; offset <= 50.0; offset = offset + 0.25) begin
      search(offset, NEVER, NEVER);
      if (code_trace[EDGES] != expected_code(offset) || done_trace[EDGES] !== 1'b1) begin
        sweep_errors = sweep_errors + 1;
        $display("  offset %0.2f mV: code %0d, expected %0d", offset, code_trace[EDGES], expected_code(offset));
      end
    end
    check(sweep_errors == 0, "sweep");
    end_case("sweep of offsets from -50 to 50 mV in 0.25 mV steps");

    // force while calibrating
    force_case("force high from reset, force_code above the held code", 10.0, 5, -1, NEVER);
    force_case("force high from reset, force_code below the held code", -10.0, -9, -1, NEVER);
    force_case("force high in mid-search only", -4.5, -20, 23, 47);
    force_case("force rises in mid-search and stays, force_code -32", 10.0, -32, 35, NEVER);
    force_case("force rises at the last decision, force_code 31", -10.0, 31, CAL_FALL, NEVER);
    force_case("force falls at the last decision", 4.5, 12, -1, CAL_FALL);

    // force after done
    begin_case;
    force_code = 6'd0;
    search(10.0, NEVER, NEVER);
    held = expected_code(10.0);
    check(code_trace[EDGES] == held && done_trace[EDGES] === 1'b1, "search before force");
    force_enable = 1'b1;
    apply_force(31, held);
    apply_force(-32, held);
    apply_force(0, held);
    apply_force(-3, held);
    apply_force(-12, held);
    apply_force(-31, held);
    force_enable = 1'b0;
    @(negedge clk);
    check(array_code(en_p, en_n) == held, "arrays return to the held code");
    check(done === 1'b1 && cal === 1'b0 && flag === 1'b0, "done, cal and flag under force");
    end_case("force after done, force_code on both sides of the held code");

    // a finished search holds
    begin_case;
    offset_mv = -60.0;
    repeat (40) @(negedge clk);
    check(signed_value(code) == held && array_code(en_p, en_n) == held, "code moved after done");
    check(done === 1'b1 && cal === 1'b0, "done or cal moved after done");
    end_case("finished search holds without reset");

    // reset restarts
    begin_case;
    search(-10.0, NEVER, NEVER);
    #2 rst_n = 1'b0;
    #1 check_reset_state("reset after done");
    start(-10.0, 1'b0);
    repeat (33) @(negedge clk);
    check(cal === 1'b1 && trial_code() != 0, "search not under way");
    #2 rst_n = 1'b0;
    #1 check_reset_state("reset in mid-search");
    search(10.0, NEVER, NEVER);
    check_search(expected_code(10.0), 1'b0);
    end_case("reset after done and in mid-search restarts, codes on both sides");

    begin_case;
    start(-47.0, 1'b0);
    repeat (CAL_FALL + 1) @(negedge clk);
    check(cal === 1'b0 && done === 1'b0, "not between cal and done");
    #2 rst_n = 1'b0;
    #1 check_reset_state("reset between cal and done");
    search(-10.0, NEVER, NEVER);
    check_search(expected_code(-10.0), 1'b0);
    end_case("reset between cal falling and done rising restarts");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "%0d logic cases failed", failed);
    $finish(0);
  end

endmodule
