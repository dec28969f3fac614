// measrail sequencer reset test
`timescale 1ns/1ps

module measrail_reset_tb;

  // Bench clock and frame
  localparam real TICK_NS = 62.5;
  localparam int FRAME_TICKS = 32;
  localparam int SYNCHRONISER_EDGES = 2;
  localparam real SAMPLE_NS = 1.0;

  // Power-down at every tick, held over more than a frame
  localparam int POWER_DOWN_TICKS = 40;

  // Sequencer
  logic clk;
  logic rst_n;
  logic temp_req;
  logic pd;
  logic rst_ref;
  logic en_ref;
  logic rst_meas;
  logic en_meas;
  logic sel_meas;
  logic sc;
  logic en_temp;
  logic temp_tap;
  logic temp_frame;
  logic wake_frame;

  measrail_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .temp_req(temp_req), .pd(pd),
    .rst_ref(rst_ref), .en_ref(en_ref), .rst_meas(rst_meas), .en_meas(en_meas),
    .sel_meas(sel_meas), .sc(sc),
    .en_temp(en_temp), .temp_tap(temp_tap), .temp_frame(temp_frame), .wake_frame(wake_frame)
  );

  wire [9:0] outputs = {rst_ref, en_ref, rst_meas, en_meas, sel_meas, sc, en_temp, temp_tap,
                        temp_frame, wake_frame};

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

  // Check that a hold reset never rises while that hold samples
  // The check runs at the reset's own edge, so it sees the order of two changes
  // in one time step, as when power-down clears an EN line and raises a reset.
  always @(posedge rst_ref) if (watching)
    check(en_ref === 1'b0, $sformatf("RST_REF rose with EN_REF %b", en_ref));

  always @(posedge rst_meas) if (watching)
    check(en_meas === 1'b0 && en_temp === 1'b0,
          $sformatf("RST_MEAS rose with EN_MEAS %b, EN_TEMP %b", en_meas, en_temp));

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
    check(outputs === 10'b0000000000, $sformatf("%s: outputs %b, reset values 0000000000", name,
                                                outputs));
  endtask

  // Check that power-down resets both holds and holds every other output low
  task automatic check_powered_down(input string name);
    check(outputs === POWER_DOWN_LEVELS,
          $sformatf("%s: outputs %b, power-down values %b", name, outputs, POWER_DOWN_LEVELS));
  endtask

  // Hold reset for some ticks, checking the outputs in the middle of each
  task automatic hold_reset(input string name, input int ticks);
    for (int count = 0; count < ticks; count++) begin
      @(negedge clk);
      check_held($sformatf("%s, tick %0d of reset", name, count));
    end
  endtask

  // Hold power-down for some ticks, checking the outputs in the middle of each
  task automatic hold_power_down(input string name, input int ticks);
    for (int count = 0; count < ticks; count++) begin
      @(negedge clk);
      check_powered_down($sformatf("%s, tick %0d of power-down", name, count));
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

  // Follow the plan from a release in the middle of a tick
  // The reset synchroniser takes the first two clock edges after the release of
  // rst_n or pd, and the third starts tick 0 of frame 0. Frame 0 converts
  // nothing, because no hold has been sampled since the release, and frame 1
  // converts with WAKE_FRAME high. A temperature pair planned at pair_frame
  // fills that frame and the next, and a negative pair_frame plans none.
  task automatic follow_release(input string name, input int frames, input int pair_frame);
    logic [9:0] plan;
    for (int edge_count = 0; edge_count < SYNCHRONISER_EDGES; edge_count++) begin
      @(negedge clk);
      check_held($sformatf("%s, synchroniser edge %0d", name, edge_count));
    end
    for (int frame = 0; frame < frames; frame++)
      for (int tick = 0; tick < FRAME_TICKS; tick++) begin
        @(negedge clk);
        plan = planned(tick, frame >= 1, kind_of(frame, pair_frame), frame == 1);
        check(outputs === plan,
              $sformatf("%s, frame %0d, tick %0d: outputs %b, plan %b", name, frame, tick,
                        outputs, plan));
      end
  endtask

  // Release reset in the middle of a tick and follow the plan from there
  task automatic release_and_follow(input string name, input int frames, input int pair_frame);
    rst_n = 1'b1;
    follow_release(name, frames, pair_frame);
  endtask

  // Follow the first ticks of a later frame, which converts and carries no wake mark
  task automatic follow_ticks(input string name, input int ticks, input int kind);
    logic [9:0] plan;
    for (int tick = 0; tick < ticks; tick++) begin
      @(negedge clk);
      plan = planned(tick, 1'b1, kind, 1'b0);
      check(outputs === plan,
            $sformatf("%s, tick %0d: outputs %b, plan %b", name, tick, outputs, plan));
    end
  endtask

  // Assert reset between two clock edges and check that it acts at once
  task automatic reset_now(input string name);
    rst_n = 1'b0;
    #0.001;
    check_held($sformatf("%s, 1 ps after reset", name));
  endtask

  // Enter power-down between two clock edges and check that it acts at once
  task automatic power_down_now(input string name);
    pd = 1'b1;
    #0.001;
    check_powered_down($sformatf("%s, 1 ps after power-down", name));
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
    pd = 1'bx;

    // Power-up reset with the clock and the request still unknown
    // pd must be driven from power-up, because it reaches the hold resets
    // through gates alone.
    $display("power-up: clock, reset and temperature request unknown, power-down low");
    #7;
    pd = 1'b0;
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

    // Power-down entered at every tick of a frame
    // Each case follows a converting frame up to the middle of one tick, enters
    // power-down between the clock edges, holds it over more than a frame and
    // releases it between the clock edges. Entry and release move within the
    // tick from case to case.
    $display("power-down at every tick of a frame");
    for (int at_tick = 0; at_tick < FRAME_TICKS; at_tick++) begin
      string name;
      name = $sformatf("power-down at tick %0d", at_tick);
      follow_ticks(name, at_tick + 1, NORMAL_FRAME);
      #(5.0 + 3.0 * (at_tick % 8));
      power_down_now(name);
      hold_power_down(name, POWER_DOWN_TICKS);
      close_window(name);
      #(4.0 + 2.0 * (at_tick % 11));
      pd = 1'b0;
      follow_release($sformatf("after the %s", name), 2, -1);
      close_window($sformatf("after the %s", name));
    end

    // Power-down during reset, outlasting it
    $display("power-down during reset");
    follow_ticks("before the reset under power-down", 6, NORMAL_FRAME);
    #9;
    reset_now("reset before power-down");
    hold_reset("reset before power-down", 2);
    #11;
    power_down_now("power-down in reset");
    hold_power_down("power-down in reset", 3);
    #13 rst_n = 1'b1;
    hold_power_down("reset released in power-down", 4);
    close_window("power-down during reset");
    #8 pd = 1'b0;
    follow_release("after the power-down that outlasted reset", 3, -1);
    close_window("after the power-down that outlasted reset");

    // Reset during power-down, outlasting it
    $display("reset during power-down");
    follow_ticks("before the reset in power-down", 23, NORMAL_FRAME);
    #14;
    power_down_now("power-down before reset");
    hold_power_down("power-down before reset", 2);
    #6 rst_n = 1'b0;
    #0.001;
    check_powered_down("reset in power-down, 1 ps after reset");
    hold_power_down("reset in power-down", 3);
    #10 pd = 1'b0;
    #0.001;
    check_held("power-down released in reset, 1 ps after the release");
    hold_reset("power-down released in reset", 3);
    close_window("reset during power-down");
    #7;
    release_and_follow("after the reset that outlasted power-down", 3, -1);
    close_window("after the reset that outlasted power-down");

    // Power-down pulse shorter than a tick, on an SC
    $display("power-down pulse shorter than a tick");
    follow_ticks("before the short power-down", 18, NORMAL_FRAME);
    @(posedge clk);
    #0.5;
    check(sc === 1'b1, $sformatf("SC %b before the short power-down", sc));
    power_down_now("short power-down on SC");
    @(negedge clk);
    check_powered_down("short power-down on SC, middle of the tick");
    #5 pd = 1'b0;
    follow_release("after the short power-down on SC", 2, -1);
    close_window("short power-down on SC");

    // Request pending at power-down
    // The request rises in tick 9 and is pending from tick 12, and power-down in
    // tick 19 comes before the frame start that would begin its pair.
    $display("request pending at power-down");
    follow_ticks("request before power-down", 10, NORMAL_FRAME);
    #4 temp_req = 1'b1;
    repeat (2) @(negedge clk);
    #4 temp_req = 1'b0;
    repeat (8) @(negedge clk);
    #10;
    check(sequencer.request_pending === 1'b1, "no request pending before the power-down");
    close_window("request before power-down");
    power_down_now("power-down with a request pending");
    hold_power_down("power-down with a request pending", 5);
    close_window("power-down with a request pending");
    #9 pd = 1'b0;
    follow_release("after the power-down that dropped a request", 3, -1);
    close_window("after the power-down that dropped a request");

    // Request high through power-down
    // The request gives a pair in frames 1 and 2, and frame 1 carries both marks.
    $display("request high through power-down");
    follow_ticks("before the power-down with a standing request", 4, NORMAL_FRAME);
    #12;
    power_down_now("power-down with a standing request");
    #3 temp_req = 1'b1;
    hold_power_down("power-down with a standing request", 6);
    close_window("power-down with a standing request");
    #15 pd = 1'b0;
    follow_release("after the power-down with a standing request", 2, 1);
    close_window("after the power-down with a standing request");

    // Power-down in the EN_TEMP window of the lower tap frame
    // The request is pending again after its pair started. It falls in
    // power-down, which drops it with the pair, so no pair follows the release.
    follow_ticks("lower tap frame before power-down", 9, LOWER_TAP_FRAME);
    #7;
    check(en_temp === 1'b1 && temp_frame === 1'b1 && temp_tap === 1'b0,
          $sformatf("EN_TEMP %b, TEMP_FRAME %b, TEMP_TAP %b before the power-down in the lower tap frame",
                    en_temp, temp_frame, temp_tap));
    power_down_now("power-down in EN_TEMP");
    hold_power_down("power-down in EN_TEMP", 2);
    temp_req = 1'b0;
    hold_power_down("power-down in EN_TEMP, request low", 3);
    close_window("power-down in EN_TEMP");
    #11 pd = 1'b0;
    follow_release("after the power-down in EN_TEMP", 3, -1);
    close_window("after the power-down in EN_TEMP");

    watching = 0;
    $display("output samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
