`timescale 1ns / 1ps

// Real-number model of one leotimingfrontend channel. A hit of Q electrons steps the CSA output v
// up by G x Q with the CSA's rise, and the Krummenacher pair then takes it back down at
//   dv/dt = -(IK / 2Cf) [tanh(x0 + (vp - VBL) / a) - tanh(x0)],  x0 = atanh(Ileak / IK),
// where VBL is the baseline with the leakage flowing and vp follows v with the lag of the pair's
// tail node. The discriminator fires when v passes the threshold and releases a hysteresis lower,
// each after a delay that shrinks with the overdrive.
//
// G is the CSA's gain over the whole step of a 10 ke- hit and q / Cf its gain for the last
// electrons, which differ by a few percent because the CSA compresses. The defaults come from a
// model bench run at tt (schematic CSA and bias, extracted discriminator and trim DAC), and every
// parameter can be set by a plusarg of its name in lower case.
module channel_model #(
  parameter real GAIN_V_PER_E = 21.92e-6,
  parameter real RISE_NS = 2.49,
  parameter real IK_NA = 17.41,
  parameter real CF_FF = 7.41,
  parameter real ILEAK_NA = 1.0,
  parameter real KNEE_MV = 67.53,
  parameter real PAIR_LAG_NS = 8.99,
  parameter real VBL_V = 0.4015,
  parameter real THRESHOLD_E = 840.2,
  parameter real LSB_E = 54.14,
  parameter integer LSB_SIGN = 1,
  parameter real HYSTERESIS_MV = 10.61,
  // delay = floor + scale / (overdrive + corner), in ns and mV
  parameter real FIRE_FLOOR_NS = 4.05,
  parameter real FIRE_SCALE_NS_MV = 246.6,
  parameter real FIRE_CORNER_MV = 15.08,
  parameter real RELEASE_FLOOR_NS = 3.40,
  parameter real RELEASE_SCALE_NS_MV = 458.2,
  parameter real RELEASE_CORNER_MV = 27.33,
  parameter real ENC_E = 146.4,
  parameter integer SEED = 1,
  // 50 ps steps keep ToT at 10 ke- within 0.1 % of 10 ps steps
  parameter real STEP_NS = 0.05
) (
  input  logic              sensor,
  input  real               q_sensor_e,
  input  logic              inject,
  input  real               q_inject_e,
  input  logic signed [5:0] trim,
  output logic              out
);

  real gain_v_per_e = GAIN_V_PER_E;
  real rise_ns = RISE_NS;
  real ik_na = IK_NA;
  real cf_ff = CF_FF;
  real ileak_na = ILEAK_NA;
  real knee_mv = KNEE_MV;
  real pair_lag_ns = PAIR_LAG_NS;
  real vbl_v = VBL_V;
  real threshold_e = THRESHOLD_E;
  real lsb_e = LSB_E;
  integer lsb_sign = LSB_SIGN;
  real hysteresis_mv = HYSTERESIS_MV;
  real fire_floor_ns = FIRE_FLOOR_NS;
  real fire_scale_ns_mv = FIRE_SCALE_NS_MV;
  real fire_corner_mv = FIRE_CORNER_MV;
  real release_floor_ns = RELEASE_FLOOR_NS;
  real release_scale_ns_mv = RELEASE_SCALE_NS_MV;
  real release_corner_mv = RELEASE_CORNER_MV;
  real enc_e = ENC_E;
  integer seed = SEED;
  real step_ns = STEP_NS;

  // CSA output, the part of the last hits' step still to come, and the level the pair follows
  real v;
  real pending_v;
  real v_pair;

  // discriminator
  logic fired = 1'b0;
  logic armed = 1'b0;
  real crossed_ns;

  // derived constants
  real tau_rise_ns;
  real x0;
  real slew_v_per_ns;
  real knee_v;

  initial begin
    void'($value$plusargs("gain_v_per_e=%f", gain_v_per_e));
    void'($value$plusargs("rise_ns=%f", rise_ns));
    void'($value$plusargs("ik_na=%f", ik_na));
    void'($value$plusargs("cf_ff=%f", cf_ff));
    void'($value$plusargs("ileak_na=%f", ileak_na));
    void'($value$plusargs("knee_mv=%f", knee_mv));
    void'($value$plusargs("pair_lag_ns=%f", pair_lag_ns));
    void'($value$plusargs("vbl_v=%f", vbl_v));
    void'($value$plusargs("threshold_e=%f", threshold_e));
    void'($value$plusargs("lsb_e=%f", lsb_e));
    void'($value$plusargs("lsb_sign=%d", lsb_sign));
    void'($value$plusargs("hysteresis_mv=%f", hysteresis_mv));
    void'($value$plusargs("fire_floor_ns=%f", fire_floor_ns));
    void'($value$plusargs("fire_scale_ns_mv=%f", fire_scale_ns_mv));
    void'($value$plusargs("fire_corner_mv=%f", fire_corner_mv));
    void'($value$plusargs("release_floor_ns=%f", release_floor_ns));
    void'($value$plusargs("release_scale_ns_mv=%f", release_scale_ns_mv));
    void'($value$plusargs("release_corner_mv=%f", release_corner_mv));
    void'($value$plusargs("enc_e=%f", enc_e));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("step_ns=%f", step_ns));

    if (ik_na <= ileak_na || cf_ff <= 0.0 || knee_mv <= 0.0 || rise_ns <= 0.0 || step_ns <= 0.0
        || gain_v_per_e <= 0.0 || pair_lag_ns < 0.0 || (lsb_sign != 1 && lsb_sign != -1))
      $fatal(1, "channel_model: parameters out of range");

    tau_rise_ns = rise_ns / $ln(9.0);
    x0 = $atanh(ileak_na / ik_na);
    // IK / 2Cf in V/ns
    slew_v_per_ns = ik_na * 1.0e-9 / (2.0 * cf_ff * 1.0e-15) * 1.0e-9;
    knee_v = knee_mv * 1.0e-3;
    v = vbl_v;
    v_pair = vbl_v;
    pending_v = 0.0;
    out = 1'b0;
  end

  // charge in, with one noise sample a hit
  function automatic real noisy(input real electrons);
    return electrons + enc_e * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Only clean 0-1 and 1-0 edges count, so that inputs leaving x at start-up inject nothing.
  logic sensor_was = 1'b0;
  logic inject_was = 1'b0;

  always @(sensor) begin
    if (sensor_was === 1'b0 && sensor === 1'b1) pending_v += gain_v_per_e * noisy(q_sensor_e);
    sensor_was = sensor;
  end

  // the falling edge of INJECT brings the electron-like charge, the rising edge the hole-like one
  always @(inject) begin
    if (inject_was === 1'b1 && inject === 1'b0) pending_v += gain_v_per_e * noisy(q_inject_e);
    if (inject_was === 1'b0 && inject === 1'b1) pending_v -= gain_v_per_e * q_inject_e;
    inject_was = inject;
  end

  function automatic real fire_delay_ns(input real overdrive_mv);
    return fire_floor_ns + fire_scale_ns_mv / (overdrive_mv + fire_corner_mv);
  endfunction

  function automatic real release_delay_ns(input real overdrive_mv);
    return release_floor_ns + release_scale_ns_mv / (overdrive_mv + release_corner_mv);
  endfunction

  real fire_level;
  real release_level;
  real last_v;
  real delivered;
  real overdrive_mv;

  always begin
    #(step_ns);
    last_v = v;

    // CSA rise, exact for the exponential
    delivered = pending_v * (1.0 - $exp(-step_ns / tau_rise_ns));
    pending_v -= delivered;
    v += delivered;

    // Krummenacher discharge, with the pair behind v by the settling of its tail node
    v_pair = pair_lag_ns > 0.0 ? v_pair + (v - v_pair) * (1.0 - $exp(-step_ns / pair_lag_ns)) : v;
    v -= step_ns * slew_v_per_ns * ($tanh(x0 + (v_pair - vbl_v) / knee_v) - $tanh(x0));

    // discriminator
    fire_level = vbl_v + gain_v_per_e * (threshold_e + lsb_sign * trim * lsb_e);
    release_level = fire_level - hysteresis_mv * 1.0e-3;
    if (!fired) begin
      if (v > fire_level) begin
        if (!armed) begin
          armed = 1'b1;
          crossed_ns = $realtime - step_ns * (v - fire_level) / (v - last_v);
        end
        overdrive_mv = (v - fire_level) * 1.0e3;
        if ($realtime - crossed_ns >= fire_delay_ns(overdrive_mv)) begin
          fired = 1'b1;
          armed = 1'b0;
        end
      end else armed = 1'b0;
    end else begin
      if (v < release_level) begin
        if (!armed) begin
          armed = 1'b1;
          crossed_ns = $realtime - step_ns * (release_level - v) / (last_v - v);
        end
        overdrive_mv = (release_level - v) * 1.0e3;
        if ($realtime - crossed_ns >= release_delay_ns(overdrive_mv)) begin
          fired = 1'b0;
          armed = 1'b0;
        end
      end else armed = 1'b0;
    end
    out = fired;
  end

endmodule
