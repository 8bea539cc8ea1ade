`timescale 1ns / 1ps

// Self-checking testbench of test_mode, alone and with the channel model in the loop
module test_mode_tb;

  localparam real CLOCK_NS       = 25.0;
  localparam int  HALF_CLOCKS    = 32;
  localparam real HALF_NS        = HALF_CLOCKS * CLOCK_NS;
  localparam int  SCURVE_BURST   = 64;
  localparam int  MAX_STEPS      = 128;
  localparam real COARSE_STEP_E  = 200.0;
  localparam int  COARSE_STEPS   = 30;
  localparam int  FINE_STEPS     = 48;
  localparam real FINE_SPAN      = 6.0;

  // The S-curve's sigma and 50 % points are held to 3 standard deviations of
  // their estimators, computed from the binomial spread of each burst of 64.
  // With 48 steps over +-6 sigma that is about 13 % of ENC on the sigma and
  // 10 % of ENC on the shift of one trim code. The model's noise seed is
  // fixed, so a pass is repeatable.
  localparam real TOLERANCE_SD   = 3.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic       start = 1'b0;
  logic [6:0] burst_length = '0;
  logic       hit;
  logic       inject;
  logic [6:0] hit_count;
  logic       busy;

  logic              bench_hit = 1'b0;
  logic              use_model = 1'b0;
  logic              model_out;
  logic              no_sensor = 1'b0;
  real               no_charge = 0.0;
  real               q_inject_e = 0.0;
  logic signed [5:0] trim = '0;

  int failures = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  assign hit = use_model ? model_out : bench_hit;

  test_mode dut (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .start(start),
    .burst_length(burst_length), .hit(hit),
    .inject(inject), .hit_count(hit_count), .busy(busy)
  );

  // The model runs with 0.5 ns steps instead of its 50 ps, so the bench takes
  // minutes rather than about 20. Its noise is added to the charge, so the
  // S-curve's width is ENC at any step. At the tt defaults the coarser step
  // raised the 50 % point by 14 e- (0.8 %) and moved the width and the step of
  // one trim code by under 1.5 e-.
  channel_model #(.STEP_NS(0.5)) model (
    .sensor(no_sensor), .q_sensor_e(no_charge),
    .inject(inject), .q_inject_e(q_inject_e),
    .trim(trim), .out(model_out)
  );

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // reset test
  // Icarus reads $isunknown of a concatenation wrongly, so each output is tested alone.
  function automatic bit outputs_unknown();
    return $isunknown(inject) || $isunknown(busy) || $isunknown(hit_count);
  endfunction

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk or negedge clk)
    if (reset_seen && outputs_unknown()) begin
      unknown_outputs++;
      if (unknown_outputs <= 5)
        $display("UNKNOWN at %0.3f ns: inject %b busy %b hit_count %b", $realtime, inject, busy, hit_count);
    end

  // hits placed by the bench
  bit  hits_in_high_half = 1'b0;
  bit  second_hit = 1'b0;
  real hit_delay_ns = 0.1;
  real hit_width_ns = 1.0;
  int  hit_every = 0;

  function automatic bit hit_wanted(input int pulse);
    return !use_model && hit_every > 0 && (pulse - 1) % hit_every == 0;
  endfunction

  task automatic place_hit();
    bench_hit <= #(hit_delay_ns) 1'b1;
    bench_hit <= #(hit_delay_ns + hit_width_ns) 1'b0;
    if (second_hit) begin
      bench_hit <= #(hit_delay_ns + hit_width_ns + 50.0) 1'b1;
      bench_hit <= #(hit_delay_ns + 2.0 * hit_width_ns + 50.0) 1'b0;
    end
  endtask

  // inject pulse shape, and the bench's hits placed from its edges
  int  inject_pulses = 0;
  real last_rise_ns = 0.0;
  real last_fall_ns = 0.0;
  logic inject_before = 1'b0;

  always @(inject) begin
    if (inject_before === 1'b0 && inject === 1'b1) begin
      if (inject_pulses > 0)
        check($realtime - last_fall_ns > HALF_NS - 0.001 && $realtime - last_fall_ns < HALF_NS + 0.001,
              $sformatf("inject low for %0.3f ns between pulses", $realtime - last_fall_ns));
      inject_pulses++;
      last_rise_ns = $realtime;
      if (hits_in_high_half && hit_wanted(inject_pulses)) place_hit();
    end else if (inject_before === 1'b1 && inject === 1'b0) begin
      check($realtime - last_rise_ns > HALF_NS - 0.001 && $realtime - last_rise_ns < HALF_NS + 0.001,
            $sformatf("inject high for %0.3f ns", $realtime - last_rise_ns));
      last_fall_ns = $realtime;
      if (!hits_in_high_half && hit_wanted(inject_pulses)) place_hit();
    end
    inject_before = inject;
  end

  // one burst, from start until busy falls
  int burst_pulses;
  int burst_count;

  task automatic run_burst(input int length, input int restart_clock = -1, input int reset_clock = -1);
    bit seen_busy;
    int limit;

    inject_pulses = 0;
    seen_busy = 1'b0;
    limit = (length > 0 ? length : 4) * 2 * HALF_CLOCKS + 8;
    @(negedge clk);
    burst_length = length[6:0];
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int i = 0; i < limit && !(seen_busy && !busy); i++) begin
      seen_busy = seen_busy || busy;
      if (i == restart_clock) start = 1'b1;
      if (i == restart_clock + 1) start = 1'b0;
      if (i == reset_clock) begin
        #3.0 rst_n = 1'b0;
        #1.0 check(inject === 1'b0 && busy === 1'b0 && hit_count === 7'd0,
                   "outputs not cleared 1 ns after rst_n fell, before any clock edge");
        @(negedge clk);
        rst_n = 1'b1;
        break;
      end
      @(negedge clk);
    end
    check(!busy, $sformatf("busy still high %0d clocks after start", limit));
    burst_pulses = inject_pulses;
    burst_count = hit_count;
  endtask

  task automatic expect_burst(input string name, input int length, input int pulses, input int count);
    run_burst(length);
    check(burst_pulses == pulses, $sformatf("%s: %0d inject pulses, expected %0d", name, burst_pulses, pulses));
    check(burst_count == count, $sformatf("%s: hit_count %0d, expected %0d", name, burst_count, count));
  endtask

  task automatic set_hits(input int every, input real delay_ns, input real width_ns,
                          input bit high_half = 1'b0, input bit twice = 1'b0);
    hit_every = every;
    hit_delay_ns = delay_ns;
    hit_width_ns = width_ns;
    hits_in_high_half = high_half;
    second_hit = twice;
  endtask

  // standard normal distribution, erf after Abramowitz and Stegun 7.1.26
  function automatic real normal_cdf(input real z);
    real x, t, poly;
    x = (z < 0.0 ? -z : z) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.3275911 * x);
    poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))));
    return z < 0.0 ? 0.5 * poly * $exp(-x * x) : 1.0 - 0.5 * poly * $exp(-x * x);
  endfunction

  // S-curve data and its moments
  real fraction [0:MAX_STEPS-1];
  real scan_first_e;
  real scan_step_e;
  int  scan_steps;

  // The differences of the fractions form a histogram of the threshold,
  // whose mean is the 50 % point and whose spread, less the bin's own
  // step^2 / 12, is the noise.
  task automatic moments(output real mean_e, output real sigma_e);
    real weight, middle, first_moment, second_moment, variance;
    first_moment = 0.0;
    second_moment = 0.0;
    for (int i = 0; i + 1 < scan_steps; i++) begin
      weight = fraction[i + 1] - fraction[i];
      middle = scan_first_e + (i + 0.5) * scan_step_e;
      first_moment += weight * middle;
      second_moment += weight * middle * middle;
    end
    mean_e = first_moment;
    variance = second_moment - first_moment * first_moment - scan_step_e * scan_step_e / 12.0;
    sigma_e = variance > 0.0 ? $sqrt(variance) : 0.0;
  endtask

  // Binomial spread of both moments for bursts of n, if the threshold were
  // Gaussian with this mean and sigma. Both are linear in the fractions.
  task automatic moment_spread(input real mean_e, input real sigma_e, input int n,
                                        output real mean_sd_e, output real sigma_sd_e);
    real amplitude, p, mean_sum, sigma_sum;
    mean_sum = 0.0;
    sigma_sum = 0.0;
    for (int i = 1; i + 1 < scan_steps; i++) begin
      amplitude = scan_first_e + i * scan_step_e;
      p = normal_cdf((amplitude - mean_e) / sigma_e);
      mean_sum += p * (1.0 - p) / n;
      sigma_sum += (amplitude - mean_e) * (amplitude - mean_e) * p * (1.0 - p) / n;
    end
    mean_sd_e = scan_step_e * $sqrt(mean_sum);
    sigma_sd_e = scan_step_e / sigma_e * $sqrt(sigma_sum);
  endtask

  function automatic bit bracketed();
    return scan_steps >= 3 && fraction[0] == 0.0 && fraction[scan_steps - 1] == 1.0;
  endfunction

  task automatic scan(input real first_e, input real step_e, input int steps);
    scan_first_e = first_e;
    scan_step_e = step_e;
    scan_steps = steps;
    for (int i = 0; i < steps; i++) begin
      q_inject_e = first_e + i * step_e;
      run_burst(SCURVE_BURST);
      check(burst_pulses == SCURVE_BURST,
            $sformatf("S-curve at %0.1f e-: %0d inject pulses", q_inject_e, burst_pulses));
      fraction[i] = burst_count / real'(SCURVE_BURST);
    end
  endtask

  // coarse scan up from no charge until two bursts are fully counted
  task automatic coarse_scan(output bit found);
    int full;
    full = 0;
    found = 1'b0;
    scan_first_e = 0.0;
    scan_step_e = COARSE_STEP_E;
    scan_steps = 0;
    for (int i = 0; i < COARSE_STEPS && full < 2; i++) begin
      q_inject_e = i * COARSE_STEP_E;
      run_burst(SCURVE_BURST);
      fraction[i] = burst_count / real'(SCURVE_BURST);
      scan_steps = i + 1;
      full = burst_count == SCURVE_BURST ? full + 1 : 0;
    end
    found = bracketed();
  endtask

  // fine scan over six sigma either side of a first estimate
  task automatic fine_scan(input string name, input real center_e, input real width_e,
                           output bit found, output real mean_e, output real sigma_e);
    scan(center_e - FINE_SPAN * width_e, 2.0 * FINE_SPAN * width_e / (FINE_STEPS - 1), FINE_STEPS);
    found = bracketed();
    check(found, $sformatf("%s: fine scan from %0.1f e- did not reach 0 and 1", name, scan_first_e));
    moments(mean_e, sigma_e);
    $display("%s: 50 %% point %0.2f e-, sigma %0.2f e-", name, mean_e, sigma_e);
  endtask

  // the estimator on an exact S-curve of known mean and width
  task automatic estimator_check();
    real mean_e, sigma_e;
    scan_first_e = 1000.0 - FINE_SPAN * 120.0;
    scan_step_e = 2.0 * FINE_SPAN * 120.0 / (FINE_STEPS - 1);
    scan_steps = FINE_STEPS;
    for (int i = 0; i < FINE_STEPS; i++)
      fraction[i] = normal_cdf((scan_first_e + i * scan_step_e - 1000.0) / 120.0);
    fraction[0] = 0.0;
    fraction[FINE_STEPS - 1] = 1.0;
    moments(mean_e, sigma_e);
    check(normal_cdf(0.0) > 0.4999 && normal_cdf(0.0) < 0.5001 && normal_cdf(1.0) > 0.8413
          && normal_cdf(1.0) < 0.8414 && normal_cdf(-2.0) > 0.02275 && normal_cdf(-2.0) < 0.02276,
          "normal distribution off its table values");
    check(mean_e > 999.5 && mean_e < 1000.5, $sformatf("estimator gives a mean of %0.3f e- for 1000", mean_e));
    check(sigma_e > 119.0 && sigma_e < 121.0, $sformatf("estimator gives a sigma of %0.3f e- for 120", sigma_e));
  endtask

  // the model's own figures, by hierarchical reference
  real model_enc_e;
  real model_lsb_e;
  int  model_trim_sign;

  // The threshold that the S-curve must find is the model's response to an
  // injected pulse with its noise switched off. It lies above the DC
  // threshold, because a hit near threshold must stay over VTH for the
  // discriminator's delay while the CSA discharges.
  task automatic noiseless_threshold(input real low_e, input real high_e, output bit found,
                                     output real threshold_e);
    real middle_e;
    model.enc_e = 0.0;
    q_inject_e = low_e;
    run_burst(1);
    found = burst_count == 0;
    q_inject_e = high_e;
    run_burst(1);
    found = found && burst_count == 1;
    check(found, $sformatf("trim %0d: no noiseless threshold between %0.1f and %0.1f e-", trim, low_e, high_e));
    for (int i = 0; i < 16; i++) begin
      middle_e = (low_e + high_e) / 2.0;
      q_inject_e = middle_e;
      run_burst(1);
      if (burst_count == 1) high_e = middle_e;
      else low_e = middle_e;
    end
    threshold_e = (low_e + high_e) / 2.0;
    model.enc_e = model_enc_e;
  endtask

  // S-curve at one trim code against the noiseless threshold there
  task automatic trim_point(input string name, input real center_e, input real width_e, output bit found,
                            output real mean_e, output real sigma_e, output real mean_sd_e,
                            output real sigma_sd_e, output real threshold_e);
    bit bracketed_threshold;
    fine_scan(name, center_e, width_e, found, mean_e, sigma_e);
    noiseless_threshold(center_e - FINE_SPAN * width_e, center_e + FINE_SPAN * width_e,
                        bracketed_threshold, threshold_e);
    found = found && bracketed_threshold;
    if (!found) return;
    moment_spread(mean_e, model_enc_e, SCURVE_BURST, mean_sd_e, sigma_sd_e);
    check(mean_e > threshold_e - TOLERANCE_SD * mean_sd_e && mean_e < threshold_e + TOLERANCE_SD * mean_sd_e,
          $sformatf("%s: 50 %% point %0.2f e- against the noiseless threshold %0.2f e- +- %0.2f", name,
                    mean_e, threshold_e, TOLERANCE_SD * mean_sd_e));
  endtask

  task automatic tester();
    bit found, found_low, found_high;
    real coarse_mean_e, coarse_sigma_e, width_e;
    real mean_e, sigma_e, mean_sd_e, sigma_sd_e, threshold_e;
    real low_mean_e, low_sigma_e, low_sd_e, low_threshold_e;
    real high_mean_e, high_sigma_e, high_sd_e, high_threshold_e, unused_e;
    real shift_e, reference_shift_e, shift_tolerance_e;

    model_enc_e = model.enc_e;
    model_lsb_e = model.lsb_e;
    model_trim_sign = model.lsb_sign;
    check(model_enc_e > 0.0 && model_lsb_e > 0.0 && (model_trim_sign == 1 || model_trim_sign == -1),
          "the model's ENC, trim LSB or trim sign is missing");

    use_model = 1'b1;
    trim = 6'sd0;
    coarse_scan(found);
    check(found, $sformatf("coarse scan found no S-curve below %0.0f e-", COARSE_STEPS * COARSE_STEP_E));
    if (!found) return;
    moments(coarse_mean_e, coarse_sigma_e);
    width_e = coarse_sigma_e > COARSE_STEP_E / 4.0 ? coarse_sigma_e : COARSE_STEP_E / 4.0;

    // width against ENC at trim 0
    trim_point("trim 0", coarse_mean_e, width_e, found, mean_e, sigma_e, mean_sd_e, sigma_sd_e, threshold_e);
    if (!found) return;
    $display("scurve_mean_e = %0.2f", mean_e);
    $display("noiseless_threshold_e = %0.2f", threshold_e);
    $display("scurve_sigma_e = %0.2f", sigma_e);
    $display("model_enc_e = %0.2f", model_enc_e);
    $display("scurve_sigma_tolerance_e = %0.2f", TOLERANCE_SD * sigma_sd_e);
    check(sigma_e > model_enc_e - TOLERANCE_SD * sigma_sd_e && sigma_e < model_enc_e + TOLERANCE_SD * sigma_sd_e,
          $sformatf("S-curve sigma %0.2f e- against ENC %0.2f e- +- %0.2f", sigma_e, model_enc_e,
                    TOLERANCE_SD * sigma_sd_e));

    // one trim code either side
    trim = -6'sd1;
    trim_point("trim -1", mean_e, width_e, found_low, low_mean_e, low_sigma_e, low_sd_e, unused_e, low_threshold_e);
    trim = 6'sd1;
    trim_point("trim +1", mean_e, width_e, found_high, high_mean_e, high_sigma_e, high_sd_e, unused_e,
               high_threshold_e);
    trim = 6'sd0;
    use_model = 1'b0;
    if (!found_low || !found_high) return;

    shift_e = (high_mean_e - low_mean_e) / 2.0;
    reference_shift_e = (high_threshold_e - low_threshold_e) / 2.0;
    shift_tolerance_e = TOLERANCE_SD * $sqrt(low_sd_e * low_sd_e + high_sd_e * high_sd_e) / 2.0;
    $display("trim_shift_e = %0.2f", shift_e);
    $display("noiseless_trim_shift_e = %0.2f", reference_shift_e);
    $display("model_lsb_e = %0.2f", model_trim_sign * model_lsb_e);
    $display("trim_shift_tolerance_e = %0.2f", shift_tolerance_e);
    check(reference_shift_e * model_trim_sign > 0.0 && shift_e * model_trim_sign > 0.0,
          $sformatf("a trim code moves the threshold by %0.2f e- (%0.2f e- without noise), against the sign %0d",
                    shift_e, reference_shift_e, model_trim_sign));
    check(shift_tolerance_e < (reference_shift_e > 0.0 ? reference_shift_e : -reference_shift_e) / 2.0,
          $sformatf("counts too few to resolve one trim code (+- %0.2f e-)", shift_tolerance_e));
    check(shift_e > reference_shift_e - shift_tolerance_e && shift_e < reference_shift_e + shift_tolerance_e,
          $sformatf("one trim code moves the 50 %% point by %0.2f e-, %0.2f e- without noise, +- %0.2f",
                    shift_e, reference_shift_e, shift_tolerance_e));
  endtask

  initial begin
    // reset test: outputs are unknown until rst_n falls, and never after
    test_en = 1'b1;
    repeat (3) @(negedge clk);
    #5.0 rst_n = 1'b0;
    #1.0 check(!outputs_unknown(), "outputs unknown 1 ns after rst_n fell");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // injecting edge and width of the hit
    set_hits(1, 0.1, 0.3);
    expect_burst("hit 0.1 ns after the injecting edge", 4, 4, 4);
    set_hits(1, 24.0, 0.3);
    expect_burst("hit 24 ns after the injecting edge", 4, 4, 4);
    set_hits(1, 0.1, 5.0);
    expect_burst("hit 5 ns wide", 4, 4, 4);
    set_hits(1, 3.0, 480.0);
    expect_burst("hit 480 ns wide", 4, 4, 4);
    set_hits(1, 600.0, 2.0);
    expect_burst("hit 600 ns after the injecting edge", 4, 4, 4);
    set_hits(1, 10.0, 20.0, 1'b0, 1'b1);
    expect_burst("two hits in one pulse", 4, 4, 4);

    // hits in the high half are cleared
    set_hits(1, 100.0, 5.0, 1'b1);
    expect_burst("hit 100 ns after the rising edge", 4, 4, 0);
    set_hits(1, 400.0, 0.3, 1'b1);
    expect_burst("hit 400 ns after the rising edge", 4, 4, 0);
    set_hits(0, 0.0, 0.0);
    expect_burst("no hit", 4, 4, 0);

    // burst lengths and saturation
    set_hits(1, 5.0, 2.0);
    expect_burst("burst of 1", 1, 1, 1);
    expect_burst("burst of 4", 4, 4, 4);
    expect_burst("burst of 64", 64, 64, 64);
    expect_burst("burst of 127, saturated", 127, 127, 127);
    set_hits(3, 5.0, 2.0);
    expect_burst("burst of 64, every third pulse hit", 64, 64, 22);
    set_hits(0, 0.0, 0.0);
    expect_burst("burst of 127 after a saturated one", 127, 127, 0);
    expect_burst("burst of 0", 0, 0, 0);

    // test_en low fires nothing
    set_hits(1, 5.0, 2.0);
    test_en = 1'b0;
    expect_burst("test_en low", 4, 0, 0);
    check(!busy && inject === 1'b0, "test_en low: busy or inject high");

    // test_en falling in a burst stops it
    test_en = 1'b1;
    fork
      run_burst(8);
      begin
        repeat (100) @(negedge clk);
        test_en = 1'b0;
        #1.0;
        @(negedge clk);
        check(inject === 1'b0 && busy === 1'b0, "test_en fell in a burst but inject or busy stayed high");
      end
    join
    check(burst_pulses == 2, $sformatf("test_en fell in the second pulse: %0d pulses", burst_pulses));
    test_en = 1'b1;

    // start in a burst is ignored
    set_hits(1, 5.0, 2.0);
    run_burst(4, 100);
    check(burst_pulses == 4 && burst_count == 4,
          $sformatf("start in a burst: %0d pulses, hit_count %0d, expected 4 and 4", burst_pulses, burst_count));

    // rst_n in a burst, in the low half after a captured hit
    run_burst(8, -1, 3 * 2 * HALF_CLOCKS + 45);
    repeat (200) @(negedge clk);
    check(inject_pulses == 4 && !busy && hit_count == 7'd0,
          $sformatf("rst_n in a burst: %0d pulses, busy %b, hit_count %0d", inject_pulses, busy, hit_count));
    set_hits(0, 0.0, 0.0);
    expect_burst("first burst after rst_n, no hit", 4, 4, 0);
    set_hits(1, 0.1, 0.3);
    expect_burst("second burst after rst_n", 4, 4, 4);
    set_hits(0, 0.0, 0.0);

    // S-curve and trim with the model in the loop
    estimator_check();
    tester();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic bench finished");
    $finish;
  end

endmodule
