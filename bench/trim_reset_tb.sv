// Reset test of trim_sar: outputs that are unknown after reset, with the inputs known, X or Z during reset
`timescale 1ns / 1ps

module trim_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int RUNS = 6;
  localparam int RESET_CLOCKS = 5;
  localparam int WATCH_CLOCKS = 200;
  localparam int SEED = 4409;

  logic clk = 1'b0;
  logic [RUNS-1:0] rst_n = '1;
  logic [RUNS-1:0] cal_start;
  logic [RUNS-1:0] q_high;
  logic [RUNS-1:0][3:0] pins;
  logic [RUNS-1:0] cal_done;
  logic [6*RUNS-1:0] trim;

  // one instance a run, each starting from its own unknown power-up state
  for (genvar run = 0; run < RUNS; run++) begin : runs
    trim_sar dut (
        .clk(clk),
        .rst_n(rst_n[run]),
        .cal_start(cal_start[run]),
        .q_high(q_high[run]),
        .t1(pins[run][0]),
        .t2(pins[run][1]),
        .t3(pins[run][2]),
        .t4(pins[run][3]),
        .cal_done(cal_done[run]),
        .trim(trim[6*run+:6])
    );
  end

  always #(PERIOD / 2) clk = ~clk;

  int seed = SEED;
  logic [6:0] unknown[RUNS];
  bit watching = 0;
  int total = 0;

  function automatic string inputs_in_reset(input int run);
    case (run % 3)
      0: return "known random";
      1: return "X";
      default: return "Z";
    endcase
  endfunction

  // Random known inputs. A start comes about once in 40 clocks, so searches run and end.
  task automatic drive_known(input int run);
    cal_start[run] = ($unsigned($random(seed)) % 40) == 0;
    q_high[run] = $unsigned($random(seed)) % 2;
    pins[run] = $unsigned($random(seed)) % 16;
  endtask

  task automatic drive_reset(input int run);
    case (run % 3)
      0: drive_known(run);
      1: begin
        cal_start[run] = 1'bx;
        q_high[run] = 1'bx;
        pins[run] = 4'bxxxx;
      end
      default: begin
        cal_start[run] = 1'bz;
        q_high[run] = 1'bz;
        pins[run] = 4'bzzzz;
      end
    endcase
  endtask

  task automatic watch();
    logic [6:0] outputs;
    for (int run = 0; run < RUNS; run++) begin
      outputs[6] = cal_done[run];
      outputs[5:0] = trim[6*run+:6];
      for (int index = 0; index < 7; index++)
        if ($isunknown(outputs[index])) unknown[run][index] = 1'b1;
    end
  endtask

  always @(negedge clk or posedge clk) if (watching) #1 watch();

  initial begin
    for (int run = 0; run < RUNS; run++) begin
      unknown[run] = '0;
      drive_known(run);
    end

    // power up, then reset off the clock edges
    @(negedge clk);
    #3 rst_n = '0;
    #1 watching = 1;
    watch();
    repeat (RESET_CLOCKS) begin
      for (int run = 0; run < RUNS; run++) drive_reset(run);
      @(negedge clk);
    end

    // release with known inputs
    for (int run = 0; run < RUNS; run++) drive_known(run);
    rst_n = '1;
    repeat (WATCH_CLOCKS) begin
      @(negedge clk);
      for (int run = 0; run < RUNS; run++) drive_known(run);
    end
    watching = 0;

    for (int run = 0; run < RUNS; run++) begin
      $display("run %0d, inputs %s in reset: %0d unknown of cal_done and trim[5:0] (%b)", run,
               inputs_in_reset(run), $countones(unknown[run]), unknown[run]);
      total += $countones(unknown[run]);
    end
    $display("unknown_outputs = %0d", total);
    $finish(0);
  end

endmodule
