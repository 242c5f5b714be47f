// alamon self-test sequencer
`timescale 1ns / 1ps

module alamon_sequencer #(
    parameter int DWELL_BITS = 11
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic       pd,
    output logic       test,
    output logic [1:0] sel,
    output logic       vo_valid,
    output logic       done
);

  logic [1:0] release_sync;
  logic run_n;
  logic [DWELL_BITS-1:0] count;

  // assert reset at once, release it on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end
  assign run_n = release_sync[1];

  // wake, then dwell on channels 1 to 4 in turn
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      pd    <= 1'b1;
      sel   <= 2'b00;
      count <= '0;
      done  <= 1'b0;
    end else if (!done) begin
      pd <= 1'b0;
      if (!pd) begin
        count <= count + 1'b1;
        if (&count) begin
          if (&sel) done <= 1'b1;
          else sel <= sel + 1'b1;
        end
      end
    end
  end

  // VO is settled in the last quarter of a dwell, and stays so once done
  assign vo_valid = done | (~pd & (&count[DWELL_BITS-1 -: 2]));
  assign test = 1'b0;

endmodule
