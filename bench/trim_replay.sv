// Replays given loopback decisions into trim_sar and prints the code they lead to
`timescale 1ns / 1ps

module trim_replay;

  localparam int SETTLE = 8;
  localparam real PERIOD = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic q_high = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

  string step_text;
  string decisions;
  int step;

  task automatic refuse(input string message);
    $display("error: %s", message);
    $fatal(1, "usage: vvp OUT.vvp +step=0..4 +decisions=[0|1]{0,6}");
  endtask

  initial begin
    // arguments
    if (!$value$plusargs("step=%s", step_text)) refuse("no +step=");
    if (step_text.len() != 1 || step_text[0] < "0" || step_text[0] > "4")
      refuse({"step must be one digit 0 to 4, not '", step_text, "'"});
    step = step_text[0] - "0";

    // Icarus leaves the string untouched for an empty +decisions=, so clear it first
    decisions = "";
    if (!$test$plusargs("decisions=")) refuse("no +decisions=");
    void'($value$plusargs("decisions=%s", decisions));
    if (decisions.len() > 6) refuse({"more than six decisions in '", decisions, "'"});
    for (int index = 0; index < decisions.len(); index++)
      if (decisions[index] != "0" && decisions[index] != "1")
        refuse({"decisions are 0 or 1, not '", decisions, "'"});

    // thermometer pins of the step, then reset
    for (int pin = 1; pin <= 4; pin++) pins[pin] = (pin <= step);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // one-clock start, then one decision per settling window
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    for (int index = 0; index < decisions.len(); index++) begin
      q_high = (decisions[index] == "1");
      repeat (SETTLE) @(posedge clk);
      @(negedge clk);
    end

    $display("trim = %0d", trim);
    $display("cal_done = %0d", cal_done);
    $finish(0);
  end

endmodule
