// measrail real-number model
`timescale 1ns/1ps

module measrail_model #(
  parameter int SEED = 1,
  // Start-up of the bias after PD falls
  // The review of the revised plan found about 1 us at ss and -40 C, the slowest
  // case. Every corner of the model takes it, so that no bench wakes the model
  // faster than the slowest part.
  parameter real STARTUP_NS = 1000.0
) (
  input  real  VDDA,
  input  real  VSSA,
  input  real  TAP_HI,
  input  real  TAP_LO,
  input  logic K2,
  input  logic K1,
  input  logic K0,
  input  logic G2,
  input  logic G1,
  input  logic G0,
  input  logic RST_REF,
  input  logic RST_MEAS,
  input  logic EN_REF,
  input  logic EN_MEAS,
  input  logic SEL_MEAS,
  input  logic EN_TEMP,
  input  logic TEMP_TAP,
  input  logic PD,
  output real  VOUT,
  input  real  TEMPERATURE_C
);

  // Time step of the output while it settles
  localparam real UPDATE_NS = 1.0;

  // Temperature at which the taps' terms are taken
  localparam real TAP_REFERENCE_C = 27.0;

  // Parameters of one corner, filled by measrail_parameters.svh
  real rail_on_v;
  real rail_off_level_v;
  real reference_v [0:7];
  real reference_slope [0:7];
  real level_v [0:7];
  real level_step_v [0:7][0:2];
  real gain [0:7];
  real gain_step [0:7][0:2];
  real curvature_per_v [0:7];
  real curvature_step_per_v [0:7][0:2];
  real sample_tau_ns [0:7];
  real pedestal_v [0:7];
  real reference_share;
  real reference_select_v;
  real measurement_share;
  real measurement_select_v;
  real reset_level_v;
  real reference_noise_v;
  real measurement_noise_v;
  real buffer_gain;
  real buffer_offset_v;
  real buffer_tau_ns;
  real buffer_noise_v;
  real corner_temperature_c;
  real reference_drift_v [0:7][0:1];
  real gain_drift [0:7][0:1];
  real level_drift_v [0:7][0:1];
  real tap_v [0:1];
  real tap_slope_v_per_c [0:1];
  real tap_curvature_v_per_c2 [0:1];

  // State of the two holds and the buffer
  real held_ref;
  real held_meas;
  real ref_start_v;
  real meas_start_v;
  realtime ref_start_ns;
  realtime meas_start_ns;
  real output_start_v;
  real output_target_v;
  real output_noise_v;
  realtime output_start_ns;
  realtime busy_until_ns;
  logic loaded;
  bit temperature_window = 1'b0;
  bit asleep = 1'b0;
  bit bias_ready = 1'b1;
  int wakes = 0;
  int started = 0;
  integer seed;
  event kick;

  // Load the corner's parameters
  task automatic load_parameters;
    `include "measrail_parameters.svh"
  endtask

  initial begin
    loaded = 1'b0;
    seed = SEED;
    load_parameters();
    held_ref = reset_level_v;
    held_meas = reset_level_v;
    output_start_v = 0.0;
    output_target_v = 0.0;
    output_noise_v = 0.0;
    output_start_ns = 0.0;
    busy_until_ns = 0.0;
    VOUT = 0.0;
    loaded = 1'b1;
    -> kick;
  end

  function automatic int gain_code();
    return {G2, G1, G0};
  endfunction

  function automatic int bit_set(input int position);
    case (position)
      0: return (K0 === 1'b1);
      1: return (K1 === 1'b1);
      default: return (K2 === 1'b1);
    endcase
  endfunction

  // Shunt drop between the Kelvin taps
  function automatic real shunt_drop();
    return TAP_HI - TAP_LO;
  endfunction

  // Quadratic change from the corner's temperature, t = T - T_corner
  function automatic real drift(input real slope, input real curvature);
    real t;
    t = TEMPERATURE_C - corner_temperature_c;
    return slope * t + curvature * t * t;
  endfunction

  // Check that PD is low and the bias has started
  function automatic bit biased();
    return PD !== 1'b1 && bias_ready;
  endfunction

  // Mirror output V_S in either mode
  // With the bias off no current reaches R_L, and V_S = VSSA.
  // At the corner's temperature
  //   V_REF  = reference + slope * v
  //   V_MEAS = level + gain * v + curvature * v^2, each term plus one step per K bit that is set
  // At another temperature
  //   V_REF(T)  = V_REF + dref(T)
  //   V_MEAS(T) = V_MEAS + dgain(T) * (V_MEAS - V_REF) + dlevel(T) + dref(T)
  // so that V_MEAS - V_REF scales by 1 + dgain(T) and shifts by dlevel(T).
  function automatic real mirror_output(input logic measuring);
    real v;
    real level;
    real slope;
    real bow;
    real reference;
    real measurement;
    real reference_change;
    int g;
    v = shunt_drop();
    g = gain_code();
    if (!biased())
      return VSSA;
    if (TAP_LO - VSSA < rail_on_v)
      return VSSA + rail_off_level_v;
    reference = reference_v[g] + reference_slope[g] * v;
    reference_change = drift(reference_drift_v[g][0], reference_drift_v[g][1]);
    if (!measuring)
      return VSSA + reference + reference_change;
    level = level_v[g];
    slope = gain[g];
    bow = curvature_per_v[g];
    for (int position = 0; position < 3; position++) begin
      if (bit_set(position)) begin
        level += level_step_v[g][position];
        slope += gain_step[g][position];
        bow += curvature_step_per_v[g][position];
      end
    end
    measurement = level + slope * v + bow * v * v;
    return VSSA + measurement
           + drift(gain_drift[g][0], gain_drift[g][1]) * (measurement - reference)
           + drift(level_drift_v[g][0], level_drift_v[g][1]) + reference_change;
  endfunction

  // Temperature tap that TEMP_TAP selects onto VTEMP
  // VTEMP = tap + slope * t + curvature * t^2, t = T - 27 C, and VSSA with the bias off
  function automatic real temperature_tap();
    int tap;
    real t;
    if (!biased())
      return VSSA;
    tap = (TEMP_TAP === 1'b1) ? 1 : 0;
    t = TEMPERATURE_C - TAP_REFERENCE_C;
    return VSSA + tap_v[tap] + tap_slope_v_per_c[tap] * t + tap_curvature_v_per_c2[tap] * t * t;
  endfunction

  // Check for a closed switch on the measurement hold
  function automatic bit measurement_tracking();
    return EN_MEAS === 1'b1 || EN_TEMP === 1'b1;
  endfunction

  // Value that the measurement hold tracks
  // EN_TEMP puts VTEMP on the hold in place of V_S.
  function automatic real measurement_input();
    if (EN_TEMP === 1'b1)
      return temperature_tap();
    return mirror_output(1'b1);
  endfunction

  // Draw one normal sample of a given rms
  function automatic real noise(input real rms);
    return rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Settle a hold towards V_S through R_L
  function automatic real tracked(input real start_v, input realtime start_ns, input real target_v);
    real tau;
    tau = sample_tau_ns[gain_code()];
    return target_v + (start_v - target_v) * $exp(-($realtime - start_ns) / tau);
  endfunction

  // Reference hold
  always @(posedge EN_REF) begin
    ref_start_v = held_ref;
    ref_start_ns = $realtime;
  end

  // A window that PD cuts leaves its hold reset.
  always @(negedge EN_REF) if (!asleep) begin
    held_ref = tracked(ref_start_v, ref_start_ns, mirror_output(EN_MEAS))
               + pedestal_v[gain_code()] + noise(reference_noise_v);
    -> kick;
  end

  always @(RST_REF) if (RST_REF === 1'b1) begin
    held_ref = VSSA + reset_level_v;
    -> kick;
  end

  // Measurement hold
  // EN_MEAS also turns the mirror to MP3, so the hold samples V_MEAS. EN_TEMP
  // closes the temperature switch instead, of the same devices, so the hold
  // samples the tap with the same pedestal and noise.
  always @(posedge EN_MEAS, posedge EN_TEMP) begin
    meas_start_v = held_meas;
    meas_start_ns = $realtime;
  end

  task automatic open_measurement(input real target_v);
    held_meas = tracked(meas_start_v, meas_start_ns, target_v)
                + pedestal_v[gain_code()] + noise(measurement_noise_v);
    -> kick;
  endtask

  always @(negedge EN_MEAS) if (!asleep) open_measurement(mirror_output(1'b1));

  // The step of EN_TEMP from unknown to 0 at reset opens no window and draws no noise.
  always @(posedge EN_TEMP) temperature_window = (EN_TEMP === 1'b1);

  always @(negedge EN_TEMP) if (temperature_window) begin
    temperature_window = 1'b0;
    if (!asleep)
      open_measurement(temperature_tap());
  end

  always @(RST_MEAS) if (RST_MEAS === 1'b1) begin
    held_meas = VSSA + reset_level_v;
    -> kick;
  end

  // Value that a hold shows now, tracking while its switch is closed
  function automatic real hold_now(input logic measurement);
    if (measurement)
      return measurement_tracking() ? tracked(meas_start_v, meas_start_ns, measurement_input())
                                    : held_meas;
    return (EN_REF === 1'b1) ? tracked(ref_start_v, ref_start_ns, mirror_output(EN_MEAS))
                             : held_ref;
  endfunction

  // Buffer output relaxing towards its target
  function automatic real buffer_output();
    return output_target_v + (output_start_v - output_target_v)
           * $exp(-($realtime - output_start_ns) / buffer_tau_ns);
  endfunction

  // Take a new buffer target on every change of its input
  // With the bias off the buffer pulls VOUT to VSSA and relaxes from there once
  // the bias has started.
  task automatic retarget;
    real target;
    if (!biased()) begin
      output_start_v = VSSA;
      output_start_ns = $realtime;
      output_target_v = VSSA;
      VOUT = VSSA;
      return;
    end
    target = VSSA + buffer_gain * (hold_now(SEL_MEAS === 1'b1) - VSSA) + buffer_offset_v
             + output_noise_v;
    if (target != output_target_v) begin
      output_start_v = buffer_output();
      output_start_ns = $realtime;
      output_target_v = target;
    end
    VOUT = buffer_output();
  endtask

  // Select a hold
  // The mux output still holds the value of the hold selected before, and the
  // newly selected hold shares its charge with it and takes the pass gates' step.
  // The buffer's noise is drawn once for each conversion.
  always @(SEL_MEAS) begin
    if (SEL_MEAS === 1'b1 && !measurement_tracking())
      held_meas = held_meas + measurement_share * (hold_now(1'b0) - held_meas)
                  + measurement_select_v;
    else if (SEL_MEAS === 1'b0 && EN_REF !== 1'b1)
      held_ref = held_ref + reference_share * (hold_now(1'b1) - held_ref) + reference_select_v;
    output_noise_v = noise(buffer_noise_v);
    -> kick;
  end

  // Power down
  // PD resets both holds and pulls VOUT to VSSA at once. The bias starts
  // STARTUP_NS after PD falls, unless PD rises again before.
  always @(PD) if (loaded && (PD === 1'b1) != asleep) begin
    asleep = (PD === 1'b1);
    if (asleep) begin
      bias_ready = 1'b0;
      held_ref = VSSA + reset_level_v;
      held_meas = VSSA + reset_level_v;
    end else begin
      wakes++;
      started <= #(STARTUP_NS) wakes;
    end
    retarget();
    -> kick;
  end

  // Start the bias
  // A hold that tracks across the start turns from VSSA towards V_S, so its
  // window starts again from the value it has reached.
  always @(started) if (started == wakes && PD !== 1'b1) begin
    if (EN_REF === 1'b1) begin
      ref_start_v = tracked(ref_start_v, ref_start_ns, VSSA);
      ref_start_ns = $realtime;
    end
    if (measurement_tracking()) begin
      meas_start_v = tracked(meas_start_v, meas_start_ns, VSSA);
      meas_start_ns = $realtime;
    end
    bias_ready = 1'b1;
    -> kick;
  end

  always @(TAP_HI, TAP_LO, VSSA, K2, K1, K0, G2, G1, G0, EN_REF, EN_MEAS, EN_TEMP, TEMP_TAP,
           TEMPERATURE_C) -> kick;

  // Keep the output moving until it has settled
  // A hold that tracks while the mux passes it keeps the output busy until its window ends.
  always @(kick)
    busy_until_ns = $realtime + 10.0 * buffer_tau_ns;

  always begin
    @(kick);
    busy_until_ns = $realtime + 10.0 * buffer_tau_ns;
    while (loaded && ($realtime <= busy_until_ns
                      || (SEL_MEAS === 1'b1 && measurement_tracking())
                      || (SEL_MEAS !== 1'b1 && EN_REF === 1'b1))) begin
      retarget();
      #(UPDATE_NS);
    end
    retarget();
  end

endmodule
