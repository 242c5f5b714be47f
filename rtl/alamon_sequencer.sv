// alamon self-test sequencer
`timescale 1ns / 1ps

module alamon_sequencer #(
    parameter int DWELL_BITS = 11,
    parameter int HOLD_CYCLES = 16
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
  logic [DWELL_BITS-1:0] count, count_next;
  logic [1:0] sel_next;
  logic pd_next, done_next;

  // assert reset at once, release it on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end
  assign run_n = release_sync[1];

  // hold power-down for a few cycles, then dwell on channels 1 to 4 in turn
  // A reset in the middle of a run would otherwise give the parks a single cycle of power-down.
  always_comb begin
    pd_next    = pd;
    sel_next   = sel;
    done_next  = done;
    count_next = count + 1'b1;
    if (done) begin
      count_next = count;
    end else if (pd) begin
      if (count == DWELL_BITS'(HOLD_CYCLES - 1)) begin
        pd_next    = 1'b0;
        count_next = '0;
      end
    end else if (&count) begin
      if (&sel) done_next = 1'b1;
      else sel_next = sel + 1'b1;
    end
  end

  // VO is settled in the last quarter of a dwell, and stays so once done
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      pd       <= 1'b1;
      sel      <= 2'b00;
      count    <= '0;
      done     <= 1'b0;
      vo_valid <= 1'b0;
    end else begin
      pd       <= pd_next;
      sel      <= sel_next;
      count    <= count_next;
      done     <= done_next;
      vo_valid <= done_next | (~pd_next & (&count_next[DWELL_BITS-1 -: 2]));
    end
  end

  assign test = 1'b0;

endmodule
