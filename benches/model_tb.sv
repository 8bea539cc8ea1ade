`timescale 1ns / 1ps

// model bench: a train of equal sensor hits, one line of ToA and ToT a hit
module model_tb;

  logic sensor = 1'b0;
  logic inject = 1'b0;
  logic signed [5:0] trim = 6'sd0;
  real q_sensor_e = 10000.0;
  real q_inject_e = 0.0;
  logic out;

  integer hits = 16;
  real spacing_ns = 3000.0;
  integer code = 0;

  channel_model dut (
    .sensor(sensor), .q_sensor_e(q_sensor_e), .inject(inject), .q_inject_e(q_inject_e),
    .trim(trim), .out(out)
  );

  real hit_ns;
  real rise_ns;
  integer rises = 0;
  integer falls = 0;

  always @(posedge out) begin
    rise_ns = $realtime;
    rises += 1;
  end

  always @(negedge out) begin
    falls += 1;
    $display("hit %0d toa_ns %.4f tot_ns %.4f", falls, rise_ns - hit_ns, $realtime - rise_ns);
  end

  initial begin
    void'($value$plusargs("hits=%d", hits));
    void'($value$plusargs("charge_e=%f", q_sensor_e));
    void'($value$plusargs("spacing_ns=%f", spacing_ns));
    void'($value$plusargs("code=%d", code));
    trim = code;

    // settle, then the hits
    #(spacing_ns);
    repeat (hits) begin
      hit_ns = $realtime;
      sensor = 1'b1;
      #1 sensor = 1'b0;
      #(spacing_ns - 1.0);
    end
    $display("rises %0d falls %0d", rises, falls);
    $finish;
  end

endmodule
