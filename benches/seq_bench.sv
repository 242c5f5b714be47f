// alamon sequencer testbench
`timescale 1ns / 1ps

module seq_bench #(
    parameter real WAKE_US = 100.0,
    parameter real STEP_US = 100.0
);

  localparam real WAKE_LIMIT_US = 100.0;
  localparam int DWELL = 2048;
  localparam int VALID = 512;
  localparam int WAKE_EDGE = 18;
  localparam real TOLERANCE_V = 1e-3;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  realtime period = 100.0;
  logic pd, test, vo_valid, done;
  logic [1:0] sel;
  real vo;
  logic settled;

  int failures = 0;

  // track the sequence
  logic watching = 1'b0;
  logic finished = 1'b0;
  int edges;
  int channel;
  int position;
  int after_done;

  always #(period / 2.0) clk = ~clk;

  alamon_sequencer dut (
      .clk,
      .rst_n,
      .pd,
      .test,
      .sel,
      .vo_valid,
      .done
  );

  alamon_model #(
      .WAKE_US(WAKE_US),
      .STEP_US(STEP_US)
  ) model (
      .pd,
      .test,
      .sel,
      .vo,
      .settled
  );

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("seq_bench: FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    if (failures == SHOWN) $display("seq_bench: further failures are counted, not shown");
  endtask

  function automatic logic in_reset_state();
    return pd === 1'b1 && sel === 2'b00 && test === 1'b0 && vo_valid === 1'b0 && done === 1'b0;
  endfunction

  // check that VO has settled on the selected channel
  task automatic check_reading(input string when);
    if (settled !== 1'b1 || vo > model.level(sel) + TOLERANCE_V || vo < model.level(sel) - TOLERANCE_V)
      fail($sformatf("%s: VO = %.4f V not settled on channel %b", when, vo, sel));
  endtask

  // check one cycle, just after its rising edge
  task automatic check_cycle();
    edges++;
    if (test !== 1'b0) fail($sformatf("TEST = %b", test));

    // wait for PD to fall
    if (channel < 0) begin
      if (pd === 1'b1) begin
        if (!in_reset_state()) fail("outputs left their reset values before PD fell");
        if (edges == WAKE_EDGE) fail($sformatf("PD still high %0d edges after release", edges));
        return;
      end
      if (pd !== 1'b0) begin
        fail($sformatf("PD = %b after release", pd));
        return;
      end
      if (edges != WAKE_EDGE)
        fail($sformatf("PD fell on edge %0d after release, expected %0d", edges, WAKE_EDGE));
      channel  = 0;
      position = 0;
    end

    // check the end state
    if (finished) begin
      after_done++;
      if (pd !== 1'b0 || sel !== 2'b11 || done !== 1'b1 || vo_valid !== 1'b1)
        fail($sformatf("after done: PD %b SEL %b DONE %b VO_VALID %b", pd, sel, done, vo_valid));
      check_reading("after done");
      return;
    end

    // follow the dwells
    if (pd !== 1'b0) fail($sformatf("PD = %b in the dwell of channel %0d", pd, channel));
    if (done === 1'b1) begin
      if (channel != 3 || position != DWELL)
        fail($sformatf("done after %0d cycles of channel %0d", position, channel));
      if (pd !== 1'b0 || sel !== 2'b11 || vo_valid !== 1'b1)
        fail($sformatf("at done: PD %b SEL %b VO_VALID %b", pd, sel, vo_valid));
      check_reading("at done");
      $display("seq_bench: done at %0.3f us, PD %b TEST %b SEL %b VO_VALID %b", $realtime / 1000.0, pd,
               test, sel, vo_valid);
      finished   = 1'b1;
      after_done = 0;
      return;
    end
    if (done !== 1'b0) fail($sformatf("DONE = %b", done));
    if (sel !== 2'(channel)) begin
      if (position != DWELL)
        fail($sformatf("channel %0d dwelt %0d cycles, expected %0d", channel, position, DWELL));
      if (channel == 3 || sel !== 2'(channel + 1))
        fail($sformatf("SEL stepped from %0d to %b", channel, sel));
      if ($isunknown(sel)) return;
      channel  = sel;
      position = 0;
    end
    if (vo_valid !== (position >= DWELL - VALID))
      fail($sformatf("VO_VALID = %b in cycle %0d of channel %0d", vo_valid, position, channel));
    if (vo_valid === 1'b1) check_reading($sformatf("cycle %0d of channel %0d", position, channel));
    position++;
  endtask

  always @(posedge clk) begin
    #0.001;
    if (watching) check_cycle();
  end

  // assert reset between clock edges and check it at once
  task automatic assert_reset(input string why);
    @(posedge clk);
    #(0.3 * period);
    watching = 1'b0;
    rst_n = 1'b0;
    #1.0;
    if (!in_reset_state()) fail($sformatf("outputs not reset 1 ns after an asynchronous reset %s", why));
  endtask

  // release between clock edges and watch from the top
  task automatic release_reset(input int cycles);
    repeat (cycles) @(posedge clk);
    if (!in_reset_state()) fail("outputs left their reset values during reset");
    #(0.4 * period);
    rst_n = 1'b1;
    #1.0;
    if (!in_reset_state()) fail("outputs moved at the release itself, before a clock edge");
    edges    = 0;
    channel  = -1;
    position = 0;
    finished = 1'b0;
    watching = 1'b1;
  endtask

  // run to done and one further dwell
  task automatic run_to_end(input string name);
    int limit;
    limit = WAKE_EDGE + 4 * DWELL + 10;
    while (!finished && edges < limit) @(posedge clk);
    #0.01;
    if (!finished) fail($sformatf("%s: no done within %0d cycles", name, limit));
    while (finished && after_done < DWELL + 16) @(posedge clk);
    #0.01;
    $display("seq_bench: %s finished, %0d cycles after done checked, failures so far %0d", name,
             after_done, failures);
  endtask

  initial begin
    $display("seq_bench: model wakes in %.1f us and steps channel in %.1f us", WAKE_US, STEP_US);
    if (WAKE_US < WAKE_LIMIT_US || STEP_US < WAKE_LIMIT_US)
      fail($sformatf("model settles faster than the %.0f us the specification allows", WAKE_LIMIT_US));

    // run at 10 MHz from power-up
    $display("seq_bench: 10 MHz from power-up");
    period = 100.0;
    release_reset(8);
    run_to_end("10 MHz from power-up");

    // run at 10 MHz with a reset in the second dwell
    $display("seq_bench: 10 MHz, reset in the dwell of channel 1");
    assert_reset("after done");
    release_reset(8);
    while (!(channel == 1 && position == 1000) && edges < WAKE_EDGE + 2 * DWELL) @(posedge clk);
    #0.01;
    if (channel != 1) fail("the dwell of channel 1 was never reached");
    assert_reset("in the dwell of channel 1");
    release_reset(8);
    run_to_end("10 MHz restart");

    // run at 1 MHz
    $display("seq_bench: 1 MHz");
    assert_reset("after done");
    period = 1000.0;
    release_reset(8);
    run_to_end("1 MHz");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
