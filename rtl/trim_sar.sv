// Gain-trim search logic of IQVGA: it keeps one 6-bit trim code for each of the five gain steps,
// and trim[5:0] shows at once, without a clock edge, the code of the step that the gain pins select
// (the number of pins high), the trial code during a search, or 100000 during reset.
// A pulse on cal_start runs a successive-approximation search for that step from 100000, trying
// each bit from the MSB down. SETTLE clocks after each trial q_high is sampled, and the bit is kept
// while Q is still the larger channel, and after the LSB the result is stored and cal_done stays
// high until the next start.
`timescale 1ns / 1ps

module trim_sar #(
    parameter int SETTLE = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       q_high,
    input  logic       t1,
    input  logic       t2,
    input  logic       t3,
    input  logic       t4,
    output logic       cal_done,
    output logic [5:0] trim
);

  localparam int STEPS = 5;
  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam int COUNT_BITS = (SETTLE > 1) ? $clog2(SETTLE) : 1;
  localparam logic [COUNT_BITS-1:0] COUNT_START = COUNT_BITS'(SETTLE - 1);

  // The gain pins and q_high enter without a synchroniser. The pins are static while the
  // transmitter calibrates, and the loopback holds q_high steady from well before the end of the
  // settling count until the sampling edge.
  logic [2:0] pin_step;
  assign pin_step = 3'(t1) + 3'(t2) + 3'(t3) + 3'(t4);

  // state
  logic [STEPS-1:0][5:0] code, code_next;
  logic [5:0] trial, trial_next;
  logic [2:0] bit_index, bit_index_next;
  logic [2:0] search_step, search_step_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic busy, busy_next;
  logic done_next;

  always_comb begin
    code_next        = code;
    trial_next       = trial;
    bit_index_next   = bit_index;
    search_step_next = search_step;
    count_next       = count;
    busy_next        = busy;
    done_next        = cal_done;

    if (cal_start) begin
      trial_next       = MID_SCALE;
      bit_index_next   = 3'd5;
      search_step_next = pin_step;
      count_next       = COUNT_START;
      busy_next        = 1'b1;
      done_next        = 1'b0;
    end else if (busy) begin
      if (count != '0) begin
        count_next = count - 1'b1;
      end else begin
        trial_next[bit_index] = q_high;
        count_next = COUNT_START;
        if (bit_index == 3'd0) begin
          code_next[search_step] = trial_next;
          busy_next = 1'b0;
          done_next = 1'b1;
        end else begin
          trial_next[bit_index-1'b1] = 1'b1;
          bit_index_next = bit_index - 1'b1;
        end
      end
    end
  end

  // The transmitter may stop the clock once it has calibrated, so trim follows the pins without
  // one. rst_n selects mid-scale itself rather than through the five stored codes. The pin mux is
  // a conditional operator, not an if, so that unknown pins read as unknown in the reset test.
  // A pin step above four cannot occur, but it keeps the mux free of an out-of-range read.
  always_comb begin
    if (!rst_n) trim = MID_SCALE;
    else if (busy) trim = trial;
    else trim = (pin_step < 3'(STEPS)) ? code[pin_step] : MID_SCALE;
  end

  // Asynchronous active-low reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= {STEPS{MID_SCALE}};
      trial       <= MID_SCALE;
      bit_index   <= 3'd5;
      search_step <= 3'd0;
      count       <= COUNT_START;
      busy        <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      code        <= code_next;
      trial       <= trial_next;
      bit_index   <= bit_index_next;
      search_step <= search_step_next;
      count       <= count_next;
      busy        <= busy_next;
      cal_done    <= done_next;
    end
  end

endmodule
