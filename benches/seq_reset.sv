// alamon sequencer reset test
`timescale 1ns / 1ps

module seq_reset;

  localparam realtime PERIOD = 100.0;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic pd, test, vo_valid, done;
  logic [1:0] sel;

  logic armed = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;

  always #(PERIOD / 2.0) clk = ~clk;

  alamon_sequencer dut (
      .clk,
      .rst_n,
      .pd,
      .test,
      .sel,
      .vo_valid,
      .done
  );

  task automatic sample(input string when);
    samples++;
    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so the bits are
    // reduced instead: any X or Z makes the XOR X.
    if ((^{pd, test, sel, vo_valid, done}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN)
        $display("seq_reset: unknown output at %0.3f us (%s): PD %b TEST %b SEL %b VO_VALID %b DONE %b",
                 $realtime / 1000.0, when, pd, test, sel, vo_valid, done);
    end
  endtask

  // sample every output change, and both clock edges
  always @(pd, test, sel, vo_valid, done) if (armed) sample("output change");
  always @(clk) begin
    #0.001;
    if (armed) sample(clk ? "after a rising edge" : "after a falling edge");
  end

  initial begin
    // Reset is asserted at time 0 and checking starts at the next time step, 1 ps later, so
    // that the flip-flops' own reset events at time 0 have all been applied.
    rst_n = 1'b0;
    #0.001;
    armed = 1'b1;
    sample("1 ps after reset");
    $display("seq_reset: reset held from time 0, clock running at 10 MHz");

    // release between edges
    #(20 * PERIOD + 0.3 * PERIOD);
    rst_n = 1'b1;
    $display("seq_reset: released at %0.3f us", $realtime / 1000.0);
    repeat (600) @(posedge clk);

    // assert and release again mid-sequence
    #(0.6 * PERIOD);
    rst_n = 1'b0;
    $display("seq_reset: reset asserted at %0.3f us", $realtime / 1000.0);
    repeat (5) @(posedge clk);
    #(0.3 * PERIOD);
    rst_n = 1'b1;
    $display("seq_reset: released at %0.3f us", $realtime / 1000.0);

    // run through the whole sequence to done
    repeat (4 * 2048 + 100) @(posedge clk);
    #(0.5 * PERIOD);
    if (done !== 1'b1) $display("seq_reset: done did not rise, so the run did not reach its end state");
    $display("seq_reset: %0d samples, %0d with an unknown output", samples, unknown_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) $fatal(1, "seq_reset: an output was X or Z");
    $finish(0);
  end

endmodule
