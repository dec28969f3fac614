// measrail sequencer reset test
`timescale 1ns/1ps

module measrail_reset_tb;

  // Bench clock and frame
  localparam real TICK_NS = 62.5;
  localparam int FRAME_TICKS = 32;
  localparam int SYNCHRONISER_EDGES = 2;
  localparam real SAMPLE_NS = 1.0;

  // Sequencer
  logic clk;
  logic rst_n;
  logic temp_req;
  logic rst_ref;
  logic en_ref;
  logic rst_meas;
  logic en_meas;
  logic sel_meas;
  logic sc;
  logic en_temp;
  logic temp_tap;
  logic temp_frame;

  measrail_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .temp_req(temp_req),
    .rst_ref(rst_ref), .en_ref(en_ref), .rst_meas(rst_meas), .en_meas(en_meas),
    .sel_meas(sel_meas), .sc(sc),
    .en_temp(en_temp), .temp_tap(temp_tap), .temp_frame(temp_frame)
  );

  wire [8:0] outputs = {rst_ref, en_ref, rst_meas, en_meas, sel_meas, sc, en_temp, temp_tap,
                        temp_frame};

  // Count checks and compare with the plan's frame
  `include "measrail_checks.svh"

  // Count unknown outputs once any reset has been asserted
  // Outputs are sampled every nanosecond and at each of their own changes, so
  // an unknown glitch between two samples is counted as well. Sampling starts
  // 1 ps after the power-up reset, when its nonblocking updates have landed.
  bit watching = 0;
  int samples = 0;
  int unknown_outputs = 0;
  int window_samples = 0;
  int window_unknown = 0;

  task automatic sample_outputs;
    if (watching) begin
      samples++;
      window_samples++;
      if ($isunknown(outputs)) begin
        unknown_outputs++;
        window_unknown++;
        if (unknown_outputs <= 20)
          $display("UNKNOWN at %0.3f ns: outputs %b", $realtime, outputs);
      end
    end
  endtask

  always #(SAMPLE_NS) sample_outputs();
  always @(outputs) sample_outputs();

  // Close one stretch of the test
  task automatic close_window(input string name);
    $display("%s: %0d samples, %0d unknown", name, window_samples, window_unknown);
    check(window_samples > 0, $sformatf("%s: no output sampled", name));
    check(window_unknown == 0, $sformatf("%s: %0d unknown output samples", name, window_unknown));
    window_samples = 0;
    window_unknown = 0;
  endtask

  // Check that a reset holds every output at its reset value
  task automatic check_held(input string name);
    check(outputs === 9'b000000000, $sformatf("%s: outputs %b, reset values 000000000", name,
                                              outputs));
  endtask

  // Hold reset for some ticks, checking the outputs in the middle of each
  task automatic hold_reset(input string name, input int ticks);
    for (int count = 0; count < ticks; count++) begin
      @(negedge clk);
      check_held($sformatf("%s, tick %0d of reset", name, count));
    end
  endtask

  // Kind of a frame after the release, with a pair planned from pair_frame
  function automatic int kind_of(input int frame, input int pair_frame);
    if (pair_frame >= 0 && frame == pair_frame)
      return UPPER_TAP_FRAME;
    if (pair_frame >= 0 && frame == pair_frame + 1)
      return LOWER_TAP_FRAME;
    return NORMAL_FRAME;
  endfunction

  // Release reset in the middle of a tick and follow the plan from there
  // The reset synchroniser takes the first two clock edges after the release,
  // and the third starts tick 0 of frame 0. Frame 0 converts nothing, because
  // no hold has been sampled since the reset. A temperature pair planned at
  // pair_frame fills that frame and the next, and a negative pair_frame plans none.
  task automatic release_and_follow(input string name, input int frames, input int pair_frame);
    logic [8:0] plan;
    rst_n = 1'b1;
    for (int edge_count = 0; edge_count < SYNCHRONISER_EDGES; edge_count++) begin
      @(negedge clk);
      check_held($sformatf("%s, synchroniser edge %0d", name, edge_count));
    end
    for (int frame = 0; frame < frames; frame++)
      for (int tick = 0; tick < FRAME_TICKS; tick++) begin
        @(negedge clk);
        plan = planned(tick, frame >= 1, kind_of(frame, pair_frame));
        check(outputs === plan,
              $sformatf("%s, frame %0d, tick %0d: outputs %b, plan %b", name, frame, tick,
                        outputs, plan));
      end
  endtask

  // Assert reset between two clock edges and check that it acts at once
  task automatic reset_now(input string name);
    rst_n = 1'b0;
    #0.001;
    check_held($sformatf("%s, 1 ps after reset", name));
  endtask

  // Clock, unknown until it starts
  bit clock_running = 0;

  initial begin
    clk = 1'bx;
    wait (clock_running);
    clk = 1'b0;
    forever #(TICK_NS / 2.0) clk = ~clk;
  end

  // Run the reset cases
  initial begin
    rst_n = 1'bx;
    temp_req = 1'bx;

    // Power-up reset with the clock and the request still unknown
    $display("power-up: clock, reset and temperature request unknown");
    #7;
    reset_now("power-up");
    watching = 1;
    #40;
    check_held("power-up, clock unknown");
    clock_running = 1;
    hold_reset("power-up", 3);
    temp_req = 1'b0;
    hold_reset("power-up, request low", 1);
    close_window("power-up reset");

    // First run after power-up
    #20;
    release_and_follow("after power-up", 3, -1);

    // Reset in the EN_MEAS window
    repeat (8) @(negedge clk);
    #11;
    close_window("after power-up");
    check(en_meas === 1'b1, $sformatf("EN_MEAS %b before the reset in its window", en_meas));
    reset_now("in EN_MEAS");
    hold_reset("in EN_MEAS", 2);
    close_window("reset in EN_MEAS");
    #5;
    release_and_follow("after the reset in EN_MEAS", 2, -1);

    // Reset in the EN_REF window, with SEL_MEAS high
    repeat (24) @(negedge clk);
    #17;
    close_window("after the reset in EN_MEAS");
    check(en_ref === 1'b1 && sel_meas === 1'b1,
          $sformatf("EN_REF %b, SEL_MEAS %b before the reset in the EN_REF window", en_ref, sel_meas));
    reset_now("in EN_REF");
    hold_reset("in EN_REF", 1);
    close_window("reset in EN_REF");
    #3;
    release_and_follow("after the reset in EN_REF", 2, -1);

    // Reset pulse shorter than a tick, on an SC
    repeat (2) @(negedge clk);
    @(posedge clk);
    #0.5;
    close_window("after the reset in EN_REF");
    check(sc === 1'b1, $sformatf("SC %b before the short reset", sc));
    reset_now("short pulse on SC");
    @(negedge clk);
    #5;
    release_and_follow("after the short reset on SC", 2, -1);

    // Request that falls before the release
    $display("request during reset, low again before the release");
    repeat (5) @(negedge clk);
    #9;
    close_window("after the short reset on SC");
    reset_now("request falling in reset");
    @(negedge clk);
    #4 temp_req = 1'b1;
    hold_reset("request high in reset", 3);
    #6 temp_req = 1'b0;
    hold_reset("request low again in reset", 1);
    close_window("reset with a request that falls");
    #5;
    release_and_follow("after a request that fell in reset", 3, -1);

    // Request that stays high through the release
    // Frame 0 converts nothing, so the pair starts at frame 1.
    $display("request during reset, high through the release");
    repeat (3) @(negedge clk);
    #13;
    close_window("after a request that fell in reset");
    reset_now("request standing in reset");
    @(negedge clk);
    #8 temp_req = 1'b1;
    hold_reset("request high in reset", 2);
    close_window("reset with a standing request");
    #7;
    release_and_follow("after a request that stood in reset", 2, 1);

    // Reset in the EN_TEMP window of the lower tap frame
    // The request was still high after the pair started and so is pending
    // again. The reset clears it with the pair, and no pair follows the release.
    repeat (8) @(negedge clk);
    #19;
    close_window("after a request that stood in reset");
    check(en_temp === 1'b1 && temp_frame === 1'b1 && temp_tap === 1'b0,
          $sformatf("EN_TEMP %b, TEMP_FRAME %b, TEMP_TAP %b before the reset in the lower tap frame",
                    en_temp, temp_frame, temp_tap));
    temp_req = 1'b0;
    reset_now("in EN_TEMP");
    hold_reset("in EN_TEMP", 2);
    close_window("reset in EN_TEMP");
    #6;
    release_and_follow("after the reset in EN_TEMP", 3, -1);
    close_window("after the reset in EN_TEMP");

    watching = 0;
    $display("output samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
