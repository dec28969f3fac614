// measrail real-number model
`timescale 1ns/1ps

module measrail_model #(
  parameter int SEED = 1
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
  output real  VOUT
);

  // Time step of the output while it settles
  localparam real UPDATE_NS = 1.0;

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

  // Mirror output V_S in either mode
  // V_REF  = reference + slope * v
  // V_MEAS = level + gain * v + curvature * v^2, each term plus one step per K bit that is set
  function automatic real mirror_output(input logic measuring);
    real v;
    real level;
    real slope;
    real bow;
    int g;
    v = shunt_drop();
    g = gain_code();
    if (TAP_LO - VSSA < rail_on_v)
      return VSSA + rail_off_level_v;
    if (!measuring)
      return VSSA + reference_v[g] + reference_slope[g] * v;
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
    return VSSA + level + slope * v + bow * v * v;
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

  always @(negedge EN_REF) begin
    held_ref = tracked(ref_start_v, ref_start_ns, mirror_output(EN_MEAS))
               + pedestal_v[gain_code()] + noise(reference_noise_v);
    -> kick;
  end

  always @(RST_REF) if (RST_REF === 1'b1) begin
    held_ref = VSSA + reset_level_v;
    -> kick;
  end

  // Measurement hold
  // EN_MEAS also turns the mirror to MP3, so the hold samples V_MEAS.
  always @(posedge EN_MEAS) begin
    meas_start_v = held_meas;
    meas_start_ns = $realtime;
  end

  always @(negedge EN_MEAS) begin
    held_meas = tracked(meas_start_v, meas_start_ns, mirror_output(1'b1))
                + pedestal_v[gain_code()] + noise(measurement_noise_v);
    -> kick;
  end

  always @(RST_MEAS) if (RST_MEAS === 1'b1) begin
    held_meas = VSSA + reset_level_v;
    -> kick;
  end

  // Value that a hold shows now, tracking while its switch is closed
  function automatic real hold_now(input logic measurement);
    if (measurement)
      return (EN_MEAS === 1'b1) ? tracked(meas_start_v, meas_start_ns, mirror_output(1'b1))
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
  task automatic retarget;
    real target;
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
    if (SEL_MEAS === 1'b1 && EN_MEAS !== 1'b1)
      held_meas = held_meas + measurement_share * (hold_now(1'b0) - held_meas)
                  + measurement_select_v;
    else if (SEL_MEAS === 1'b0 && EN_REF !== 1'b1)
      held_ref = held_ref + reference_share * (hold_now(1'b1) - held_ref) + reference_select_v;
    output_noise_v = noise(buffer_noise_v);
    -> kick;
  end

  always @(TAP_HI, TAP_LO, VSSA, K2, K1, K0, G2, G1, G0, EN_REF, EN_MEAS) -> kick;

  // Keep the output moving until it has settled
  // A hold that tracks while the mux passes it keeps the output busy until its window ends.
  always @(kick)
    busy_until_ns = $realtime + 10.0 * buffer_tau_ns;

  always begin
    @(kick);
    busy_until_ns = $realtime + 10.0 * buffer_tau_ns;
    while (loaded && ($realtime <= busy_until_ns
                      || (SEL_MEAS === 1'b1 && EN_MEAS === 1'b1)
                      || (SEL_MEAS !== 1'b1 && EN_REF === 1'b1))) begin
      retarget();
      #(UPDATE_NS);
    end
    retarget();
  end

endmodule
