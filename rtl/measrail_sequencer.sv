// measrail phase sequencer
`timescale 1ns/1ps

module measrail_sequencer (
  input  logic clk,
  input  logic rst_n,
  output logic rst_ref,
  output logic en_ref,
  output logic rst_meas,
  output logic en_meas,
  output logic sel_meas,
  output logic sc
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

  logic reset_first;
  logic reset_synchronised;
  logic [4:0] tick;
  logic [4:0] next_tick;
  logic meas_sampled;
  logic ref_sampled;
  logic next_meas_sampled;
  logic next_ref_sampled;

  // Synchronise the release of reset
  // rst_n asserts at once but is released two clock edges later, so that its
  // release never lands inside the recovery or removal window of a phase register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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

  // Note each hold once its first full window has ended
  assign next_meas_sampled = meas_sampled || (tick == EN_MEAS_LAST);
  assign next_ref_sampled = ref_sampled || (tick == EN_REF_LAST);

  // Register every output from the tick it starts
  always_ff @(posedge clk or negedge reset_synchronised) begin
    if (!reset_synchronised) begin
      tick <= LAST_TICK;
      meas_sampled <= 1'b0;
      ref_sampled <= 1'b0;
      rst_meas <= 1'b0;
      en_meas <= 1'b0;
      rst_ref <= 1'b0;
      en_ref <= 1'b0;
      sel_meas <= 1'b0;
      sc <= 1'b0;
    end else begin
      tick <= next_tick;
      meas_sampled <= next_meas_sampled;
      ref_sampled <= next_ref_sampled;
      rst_meas <= (next_tick >= RST_MEAS_FIRST) && (next_tick <= RST_MEAS_LAST);
      en_meas <= (next_tick >= EN_MEAS_FIRST) && (next_tick <= EN_MEAS_LAST);
      rst_ref <= (next_tick >= RST_REF_FIRST) && (next_tick <= RST_REF_LAST);
      en_ref <= (next_tick >= EN_REF_FIRST) && (next_tick <= EN_REF_LAST);
      sel_meas <= (next_tick >= SEL_MEAS_FIRST);
      sc <= ((next_tick == SC_REF_TICK) || (next_tick == SC_MEAS_TICK))
            && next_meas_sampled && next_ref_sampled;
    end
  end

endmodule
