`timescale 1ns / 1ps

// Test-mode burst of injections with a hit counter. A start pulse with
// test_en high fires burst_length pulses on inject, each 32 clocks high and
// 32 low, and the falling edge at clock 32 is the one that injects charge.
// A hit near threshold can be shorter than a clock, so its rising edge sets
// a capture flop that is cleared during the high half and released two
// clocks before the injecting edge; the synchronized flag is counted once,
// at clock 62. hit_count saturates at 127 and is valid when busy falls.
module test_mode (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       start,
  input  logic [6:0] burst_length,
  input  logic       hit,
  output logic       inject,
  output logic [6:0] hit_count,
  output logic       busy
);

  localparam logic [5:0] LAST_HIGH     = 6'd31;
  localparam logic [5:0] RELEASE_PHASE = 6'd30;
  localparam logic [5:0] COUNT_PHASE   = 6'd62;
  localparam logic [5:0] LAST_PHASE    = 6'd63;
  localparam logic [6:0] COUNT_MAX     = 7'd127;

  logic [5:0] phase, phase_next;
  logic [6:0] pulses_left, pulses_left_next;
  logic       busy_next;
  logic       clear_capture;
  logic       capture_reset;
  logic       captured;
  logic [1:0] hit_sync;

  // burst sequencing
  always_comb begin
    busy_next        = busy;
    phase_next       = phase;
    pulses_left_next = pulses_left;

    if (!test_en) begin
      busy_next        = 1'b0;
      phase_next       = '0;
      pulses_left_next = '0;
    end else if (!busy) begin
      if (start && burst_length != '0) begin
        busy_next        = 1'b1;
        phase_next       = '0;
        pulses_left_next = burst_length;
      end
    end else if (phase == LAST_PHASE) begin
      phase_next       = '0;
      pulses_left_next = pulses_left - 7'd1;
      busy_next        = pulses_left != 7'd1;
    end else begin
      phase_next = phase + 6'd1;
    end
  end

  // registered outputs, so inject never glitches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      phase         <= '0;
      pulses_left   <= '0;
      inject        <= 1'b0;
      clear_capture <= 1'b1;
    end else begin
      busy          <= busy_next;
      phase         <= phase_next;
      pulses_left   <= pulses_left_next;
      inject        <= busy_next && phase_next <= LAST_HIGH;
      clear_capture <= !(busy_next && phase_next >= RELEASE_PHASE);
    end
  end

  // hit capture, asynchronous to clk
  assign capture_reset = !rst_n || clear_capture;

  always_ff @(posedge hit or posedge capture_reset) begin
    if (capture_reset)
      captured <= 1'b0;
    else
      captured <= 1'b1;
  end

  // two-flop synchronizer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      hit_sync <= '0;
    else
      hit_sync <= {hit_sync[0], captured};
  end

  // hit counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      hit_count <= '0;
    else if (!busy && busy_next)
      hit_count <= '0;
    else if (busy && phase == COUNT_PHASE && hit_sync[1] && hit_count != COUNT_MAX)
      hit_count <= hit_count + 7'd1;
  end

endmodule
