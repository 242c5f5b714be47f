// alamon sequencer for the mixed-signal run
`timescale 1ns / 1ps

// One input and one output vector, because d_cosim maps ports in declaration order, MSB first.
module alamon_selftest (
    input  logic [1:0] inputs,
    output logic [5:0] outputs
);

  logic pd, test, vo_valid, done;
  logic [1:0] sel;

  alamon_sequencer sequencer (
      .clk(inputs[1]),
      .rst_n(inputs[0]),
      .pd(pd),
      .test(test),
      .sel(sel),
      .vo_valid(vo_valid),
      .done(done)
  );

  assign outputs = {pd, test, sel, vo_valid, done};

endmodule
