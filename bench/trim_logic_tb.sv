// Self-checking bench of trim_sar around a model of the I/Q pair
`timescale 1ns / 1ps

module trim_logic_tb;

  localparam int SETTLE = 8;
  localparam real PERIOD = 20.0;
  localparam int SEARCH_CLOCKS = 6 * SETTLE;
  localparam int SEED = 1207;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic q_high;
  logic [4:1] pins = 4'b0000;
  logic cal_done;
  logic [5:0] trim;

  trim_sar #(.SETTLE(SETTLE)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .q_high(q_high),
      .t1(pins[1]),
      .t2(pins[2]),
      .t3(pins[3]),
      .t4(pins[4]),
      .cal_done(cal_done),
      .trim(trim)
  );

  // The clock stops low while clock_on is 0, as the transmitter stops it after calibrating
  bit clock_on = 1;
  always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

  // Model of the I/Q pair
  // Each step has its own starting error eps. A shunt G = code x 10 uS across the 100 ohm source
  // attenuates Q by 1/(1 + 100 G) against I's fixed mid-scale shunt.
  real eps[5];
  int decision_mode = 0;  // 0 model, 1 stuck at 0, 2 stuck at 1

  function automatic real ratio(input int step, input int code);
    return (1.0 + eps[step]) * (1.0 + 100.0 * 32 * 10.0e-6) / (1.0 + 100.0 * code * 10.0e-6);
  endfunction

  function automatic int pin_step(input logic [4:1] pattern);
    return int'(pattern[1]) + int'(pattern[2]) + int'(pattern[3]) + int'(pattern[4]);
  endfunction

  function automatic logic decision(input int step, input int code);
    case (decision_mode)
      1: return 1'b0;
      2: return 1'b1;
      default: return ratio(step, code) > 1.0;
    endcase
  endfunction

  // code whose ratio is nearest 1
  function automatic int best_code(input int step);
    int best = 0;
    for (int code = 1; code < 64; code++)
      if ($abs(ratio(step, code) - 1.0) < $abs(ratio(step, best) - 1.0)) best = code;
    return best;
  endfunction

  // highest code at which Q still reads high, 0 if none
  function automatic int highest_high(input int step);
    int found = 0;
    for (int code = 1; code < 64; code++) if (decision(step, code)) found = code;
    return found;
  endfunction

  // trial code after k decisions on the way to a final code
  function automatic int trial_code(input int final_code, input int k);
    return ((final_code >> (6 - k)) << (6 - k)) | (1 << (5 - k));
  endfunction

  // Loopback settling
  // We take the gain pins as static through a search and q_high as a level that has settled by
  // its sample. The decision is valid only once trim and the pins have been steady for
  // SETTLE - 1 edges, which is the last moment that still meets a sample SETTLE clocks after the
  // change. Before then the model answers the opposite, so a search that samples early goes wrong.
  logic [5:0] seen_trim = 'x;
  logic [4:1] seen_pins = 'x;
  int steady = 0;

  always @(posedge clk) begin
    logic fresh;
    int held;
    held = (trim === seen_trim && pins === seen_pins) ? steady + 1 : 1;
    steady <= held;
    seen_trim <= trim;
    seen_pins <= pins;
    fresh = decision(pin_step(pins), int'(trim));
    if (decision_mode != 0) q_high <= fresh;
    else q_high <= (held >= SETTLE - 1) ? fresh : !fresh;
  end

  int clock_edges = 0;
  always @(posedge clk) clock_edges++;

  // Checks
  int checks = 0;
  int failures = 0;
  int seed = SEED;

  task automatic check(input string name, input logic [31:0] got, input logic [31:0] expected);
    checks++;
    if (got !== expected) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", name, got, expected);
    end
  endtask

  task automatic set_step(input int step);
    for (int pin = 1; pin <= 4; pin++) pins[pin] = (pin <= step);
    repeat (2) @(negedge clk);
  endtask

  function automatic real random_error(input real low, input real high);
    int unsigned draw = $unsigned($random(seed)) % 100000;
    return low + (high - low) * draw / 100000.0;
  endfunction

  // One search at the selected step: trial codes, cal_done and the final code, from the model.
  // With abort_after >= 0 the task returns that many clocks into the search, which is left
  // running for the caller to interrupt.
  task automatic search(input string name, input int step, output int final_code,
                        input bit check_best = 1, input int abort_after = -1);
    int expected;
    int best;
    bit trials_ok = 1;
    bit done_ok = 1;

    expected = highest_high(step);
    best = best_code(step);

    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;

    for (int n = 0; n < SEARCH_CLOCKS; n++) begin
      if (n == abort_after) begin
        checks++;
        failures += !(trials_ok && done_ok);
        final_code = -1;
        return;
      end
      if (trim !== 6'(trial_code(expected, n / SETTLE))) begin
        if (trials_ok) $display("FAIL %s: trial %0d after %0d clocks, expected %0d", name, trim, n,
                                trial_code(expected, n / SETTLE));
        trials_ok = 0;
      end
      if (cal_done !== 1'b0) begin
        if (done_ok) $display("FAIL %s: cal_done high %0d clocks into the search", name, n);
        done_ok = 0;
      end
      @(negedge clk);
    end
    checks += 2;
    failures += !trials_ok + !done_ok;

    final_code = int'(trim);
    check({name, ": cal_done after the LSB"}, cal_done, 1);
    check({name, ": final code against the model"}, trim, expected);
    if (check_best) begin
      checks++;
      if ($isunknown(trim) || (int'(trim) - best) > 1 || (best - int'(trim)) > 1) begin
        failures++;
        $display("FAIL %s: final code %0d more than 1 LSB from the best code %0d (eps %.4f)",
                 name, trim, best, eps[step]);
      end
    end

    // held, whatever q_high does, until the next start
    done_ok = 1;
    for (int n = 0; n < 3 * SETTLE; n++) begin
      @(negedge clk);
      if (cal_done !== 1'b1 || trim !== 6'(expected)) done_ok = 0;
    end
    check({name, ": cal_done and code held after the search"}, done_ok, 1);
  endtask

  int codes[5];
  int code;
  string name;
  bit distinct;
  int edges_before;

  initial begin
    for (int step = 0; step < 5; step++) eps[step] = 0.0;

    // Reset
    repeat (3) @(negedge clk);
    check("in reset: cal_done", cal_done, 0);
    check("in reset: trim", trim, 32);
    rst_n = 1'b1;
    for (int step = 0; step < 5; step++) begin
      set_step(step);
      check($sformatf("after reset: step %0d code", step), trim, 32);
    end
    check("after reset: cal_done", cal_done, 0);

    // Seeded spread of starting errors, both signs, every step
    for (int round = 0; round < 8; round++) begin
      for (int step = 0; step < 5; step++) begin
        eps[step] = random_error(0.001, 0.029) * (((round + step) % 2) ? -1.0 : 1.0);
        set_step(step);
        search($sformatf("spread round %0d step %0d (eps %+.4f)", round, step, eps[step]), step,
               code);
        codes[step] = code;
      end
    end

    // Each step keeps its own code, selected by the number of pins high
    for (int step = 0; step < 5; step++) begin
      set_step(step);
      check($sformatf("step %0d selects its own code", step), trim, codes[step]);
    end
    pins = 4'b0100;
    repeat (2) @(negedge clk);
    check("pins 0100 select step 1", trim, codes[1]);
    pins = 4'b1010;
    repeat (2) @(negedge clk);
    check("pins 1010 select step 2", trim, codes[2]);
    pins = 4'b1101;
    repeat (2) @(negedge clk);
    check("pins 1101 select step 3", trim, codes[3]);
    pins = 4'b0001;
    repeat (2) @(negedge clk);
    check("pins 0001 select step 1", trim, codes[1]);

    // A search of one step leaves the others untouched
    eps[2] = (codes[2] > 32) ? -0.02 : 0.02;
    set_step(2);
    search("second search of step 2", 2, code);
    check("second search of step 2 changed its code", code != codes[2], 1);
    codes[2] = code;
    for (int step = 0; step < 5; step++) begin
      set_step(step);
      check($sformatf("step %0d after the second search of step 2", step), trim, codes[step]);
    end

    // Ends of the range
    eps[0] = 0.035;
    set_step(0);
    search("error +3.5 %", 0, code);
    check("error +3.5 % ends at 111111", code, 63);
    codes[0] = code;
    eps[4] = -0.035;
    set_step(4);
    search("error -3.5 %", 4, code);
    check("error -3.5 % ends at 000000", code, 0);
    codes[4] = code;
    eps[1] = 0.08;
    set_step(1);
    search("error +8 %", 1, code);
    check("error +8 % ends at 111111", code, 63);
    codes[1] = code;
    eps[3] = -0.08;
    set_step(3);
    search("error -8 %", 3, code);
    check("error -8 % ends at 000000", code, 0);
    codes[3] = code;

    // Stuck decisions
    eps[2] = 0.004;
    set_step(2);
    decision_mode = 1;
    search("decision stuck at 0", 2, code, 0);
    check("decision stuck at 0 ends at 000000", code, 0);
    decision_mode = 2;
    search("decision stuck at 1", 2, code, 0);
    check("decision stuck at 1 ends at 111111", code, 63);
    codes[2] = code;
    decision_mode = 0;

    // Start during a search, same step and new error
    eps[3] = 0.015;
    set_step(3);
    search("restart, first start", 3, code, 1, 2 * SETTLE + 3);
    eps[3] = -0.012;
    search("restart, second start", 3, code);
    codes[3] = code;

    // Start during a search on another step: the aborted step keeps its old code
    eps[1] = 0.01;
    set_step(1);
    codes[1] = int'(trim);
    search("restart on another step, first start", 1, code, 1, SETTLE + 1);
    eps[4] = 0.021;
    pins = 4'b1111;
    search("restart on another step, second start", 4, code);
    codes[4] = code;
    for (int step = 0; step < 5; step++) begin
      set_step(step);
      check($sformatf("step %0d after the restart on another step", step), trim, codes[step]);
    end

    // Clock stopped: trim follows the pins at once, every step and back, and a pattern that is not
    // a thermometer code. Each step first gets a code of its own.
    for (int step = 0; step < 5; step++) begin
      eps[step] = 0.01 * (step - 2) + 0.003;
      set_step(step);
      search($sformatf("before the clock stops, step %0d", step), step, code);
      codes[step] = code;
    end
    distinct = 1;
    for (int step = 1; step < 5; step++)
      for (int other = 0; other < step; other++) if (codes[step] == codes[other]) distinct = 0;
    check("before the clock stops: five different codes", distinct, 1);
    @(negedge clk);
    clock_on = 0;
    #(PERIOD);
    edges_before = clock_edges;
    for (int step = 0; step < 5; step++) begin
      for (int pin = 1; pin <= 4; pin++) pins[pin] = (pin <= step);
      #1;
      check($sformatf("clock stopped: step %0d up", step), trim, codes[step]);
      #(3 * PERIOD);
      check($sformatf("clock stopped: step %0d held", step), trim, codes[step]);
    end
    for (int step = 3; step >= 0; step--) begin
      for (int pin = 1; pin <= 4; pin++) pins[pin] = (pin <= step);
      #1;
      check($sformatf("clock stopped: step %0d down", step), trim, codes[step]);
    end
    pins = 4'b0110;
    #1;
    check("clock stopped: pins 0110 select step 2", trim, codes[2]);
    check("clock stopped: no clock edge", clock_edges, edges_before);
    clock_on = 1;
    set_step(0);

    // A start right on a decision edge restarts
    eps[0] = -0.007;
    set_step(0);
    search("start on a decision edge, first start", 0, code, 1, SETTLE - 1);
    eps[0] = 0.006;
    search("start on a decision edge, second start", 0, code);
    codes[0] = code;

    // cal_done falls on the next start
    check("cal_done high before the next start", cal_done, 1);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    check("cal_done low one clock after the next start", cal_done, 0);
    repeat (SEARCH_CLOCKS) @(negedge clk);

    // Reset during a search
    eps[2] = 0.025;
    set_step(2);
    search("search of step 2 before a reset", 2, code);
    check("code of step 2 before the reset is not mid-scale", code != 32, 1);
    eps[2] = -0.01;
    search("search of step 2 cut by a reset", 2, code, 1, 3 * SETTLE + 2);
    #3 rst_n = 1'b0;
    #1;
    check("reset during a search: cal_done at once", cal_done, 0);
    check("reset during a search: trim at once", trim, 32);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int step = 0; step < 5; step++) begin
      set_step(step);
      check($sformatf("after a reset during a search: step %0d code", step), trim, 32);
    end
    check("after a reset during a search: cal_done", cal_done, 0);
    eps[2] = -0.018;
    set_step(2);
    search("first search after the reset", 2, code);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #5ms;
    $display("error: the bench did not finish");
    $fatal(1);
  end

endmodule
