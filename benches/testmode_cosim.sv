`timescale 1ns / 1ps

// test_mode with its ports packed into one input and one output vector for ngspice's d_cosim,
// which hands the first node of a vector to its most significant bit
module testmode_cosim (
  input  logic [11:0] inputs,   // clk, rst_n, test_en, start, burst_length[6:0], hit
  output logic [8:0]  outputs   // inject, busy, hit_count[6:0]
);

  logic       inject;
  logic       busy;
  logic [6:0] hit_count;

  test_mode core (
    .clk          (inputs[11]),
    .rst_n        (inputs[10]),
    .test_en      (inputs[9]),
    .start        (inputs[8]),
    .burst_length (inputs[7:1]),
    .hit          (inputs[0]),
    .inject       (inject),
    .hit_count    (hit_count),
    .busy         (busy)
  );

  assign outputs = {inject, busy, hit_count};

endmodule
