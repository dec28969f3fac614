// measrail phase sequencer
`timescale 1ns/1ps

module measrail_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic temp_req,
  input  logic pd,
  output logic rst_ref,
  output logic en_ref,
  output logic rst_meas,
  output logic en_meas,
  output logic sel_meas,
  output logic sc,
  output logic en_temp,
  output logic temp_tap,
  output logic temp_frame,
  output logic wake_frame
);

  // Tick numbers of the 32-tick frame
  localparam logic [4:0] LAST_TICK = 5'd31;
  localparam logic [4:0] RST_MEAS_FIRST = 5'd1;
  localparam logic [4:0] RST_MEAS_LAST = 5'd2;
  localparam logic [4:0] EN_MEAS_FIRST = 5'd4;
  localparam logic [4:0] EN_MEAS_LAST = 5'd14;
  localparam logic [4:0] SEL_MEAS_FIRST = 5'd16;
  localparam logic [4:0] RST_REF_FIRST = 5'd17;
  localparam logic [4:0] RST_REF_LAST = 5'd18;
  localparam logic [4:0] EN_REF_FIRST = 5'd20;
  localparam logic [4:0] EN_REF_LAST = 5'd30;
  localparam logic [4:0] SC_REF_TICK = 5'd2;
  localparam logic [4:0] SC_MEAS_TICK = 5'd18;

  // Frames from the start of one temperature pair to the earliest next one
  localparam logic [5:0] PAIR_WAIT_LAST = 6'd63;

  logic release_n;
  logic reset_first;
  logic reset_synchronised;
  logic [4:0] tick;
  logic [4:0] next_tick;
  logic meas_sampled;
  logic ref_sampled;
  logic next_meas_sampled;
  logic next_ref_sampled;
  logic request_first;
  logic request_synchronised;
  logic request_pending;
  logic [5:0] pair_wait;
  logic frame_start;
  logic pair_start;
  logic next_temp_frame;
  logic next_temp_tap;
  logic measure_window;
  logic converting;
  logic wake_marked;
  logic next_wake_frame;
  logic rst_ref_phase;
  logic rst_meas_phase;

  // Take reset and power-down through one synchroniser
  // pd comes from another clock domain and acts like rst_n. Either one asserts
  // at once, and its release passes on two clock edges later, so that it never
  // lands inside the recovery or removal window of a phase register. If rst_n
  // rises just as pd rises, the AND can pulse high for a moment. Such a pulse
  // cannot carry the synchroniser through two clock edges, so the sequencer
  // only stays in reset.
  assign release_n = rst_n && !pd;

  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      reset_first <= 1'b0;
      reset_synchronised <= 1'b0;
    end else begin
      reset_first <= 1'b1;
      reset_synchronised <= reset_first;
    end
  end

  // Count ticks
  // The counter rests at the last tick during reset, so the first clock edge
  // after the synchroniser's release starts tick 0 with a full EN_MEAS window ahead.
  assign next_tick = (tick == LAST_TICK) ? 5'd0 : tick + 5'd1;
  assign frame_start = (next_tick == 5'd0);

  // Note each hold once its first full window has ended
  assign next_meas_sampled = meas_sampled || (tick == EN_MEAS_LAST);
  assign next_ref_sampled = ref_sampled || (tick == EN_REF_LAST);
  assign converting = next_meas_sampled && next_ref_sampled;

  // Mark the first frame that converts after a release
  // Reset marks it as well as power-down. After reset the reader holds nothing
  // from before, so the mark costs one reading there, and in exchange the reader
  // restarts on the mark alone, whatever released the sequencer.
  assign next_wake_frame = frame_start ? (converting && !wake_marked) : wake_frame;

  // Start a temperature pair
  // A pair waits for SC to be enabled, so the first frame after reset stays a
  // normal frame, and for the rate limit of two temperature frames in 64.
  assign pair_start = frame_start && request_pending && (pair_wait == PAIR_WAIT_LAST)
                      && converting;

  // Follow frame A with frame B
  always_comb begin
    next_temp_frame = temp_frame;
    next_temp_tap = temp_tap;
    if (frame_start) begin
      next_temp_frame = pair_start || (temp_frame && temp_tap);
      next_temp_tap = pair_start;
    end
  end

  assign measure_window = (next_tick >= EN_MEAS_FIRST) && (next_tick <= EN_MEAS_LAST);

  // Take temperature requests through two registers
  // temp_req comes from another clock domain. The request registers are held
  // in reset with the phase registers, so a request during reset or power-down
  // is dropped.
  always_ff @(posedge clk or negedge reset_synchronised) begin
    if (!reset_synchronised) begin
      request_first <= 1'b0;
      request_synchronised <= 1'b0;
    end else begin
      request_first <= temp_req;
      request_synchronised <= request_first;
    end
  end

  // Hold a request until its pair starts
  // The start of a pair wins over a request seen on the same edge, so that a
  // request pulse of one or two ticks gives one pair and no second one later.
  always_ff @(posedge clk or negedge reset_synchronised) begin
    if (!reset_synchronised)
      request_pending <= 1'b0;
    else if (pair_start)
      request_pending <= 1'b0;
    else if (request_synchronised)
      request_pending <= 1'b1;
  end

  // Count frames since the last pair started
  // The count rests at its end after reset, so a pair may start at once.
  always_ff @(posedge clk or negedge reset_synchronised) begin
    if (!reset_synchronised)
      pair_wait <= PAIR_WAIT_LAST;
    else if (pair_start)
      pair_wait <= 6'd0;
    else if (frame_start && pair_wait != PAIR_WAIT_LAST)
      pair_wait <= pair_wait + 6'd1;
  end

  // Register every output from the tick it starts
  always_ff @(posedge clk or negedge reset_synchronised) begin
    if (!reset_synchronised) begin
      tick <= LAST_TICK;
      meas_sampled <= 1'b0;
      ref_sampled <= 1'b0;
      wake_marked <= 1'b0;
      rst_meas_phase <= 1'b0;
      en_meas <= 1'b0;
      rst_ref_phase <= 1'b0;
      en_ref <= 1'b0;
      sel_meas <= 1'b0;
      sc <= 1'b0;
      en_temp <= 1'b0;
      temp_tap <= 1'b0;
      temp_frame <= 1'b0;
      wake_frame <= 1'b0;
    end else begin
      tick <= next_tick;
      meas_sampled <= next_meas_sampled;
      ref_sampled <= next_ref_sampled;
      wake_marked <= wake_marked || next_wake_frame;
      rst_meas_phase <= (next_tick >= RST_MEAS_FIRST) && (next_tick <= RST_MEAS_LAST);
      en_meas <= measure_window && !next_temp_frame;
      rst_ref_phase <= (next_tick >= RST_REF_FIRST) && (next_tick <= RST_REF_LAST);
      en_ref <= (next_tick >= EN_REF_FIRST) && (next_tick <= EN_REF_LAST);
      sel_meas <= (next_tick >= SEL_MEAS_FIRST);
      sc <= ((next_tick == SC_REF_TICK) || (next_tick == SC_MEAS_TICK)) && converting;
      en_temp <= measure_window && next_temp_frame;
      temp_tap <= next_temp_tap;
      temp_frame <= next_temp_frame;
      wake_frame <= next_wake_frame;
    end
  end

  // Reset both holds while pd is high
  // pd reaches RST_REF and RST_MEAS through gates alone, so the resets rise at
  // once and need no register that power-up would leave unknown. Each reset also
  // waits for the EN lines of its own hold, which the synchroniser clears a few
  // gates later, so no hold has its sampling and reset switches closed together.
  // The outputs cannot glitch: pd raises its term before the phase registers
  // clear, and they stay clear until after pd has fallen.
  assign rst_ref = rst_ref_phase || (pd && !en_ref);
  assign rst_meas = rst_meas_phase || (pd && !en_meas && !en_temp);

endmodule
