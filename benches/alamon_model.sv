// alamon behavioural model
`timescale 1ns / 1ps

module alamon_model #(
    parameter real WAKE_US = 100.0,
    parameter real STEP_US = 100.0
) (
    input  logic       pd,
    input  logic       test,
    input  logic [1:0] sel,
    output real        vo,
    output logic       settled
);

  // Channel levels only need to differ by more than a reading's 1 mV, so that a wrong channel
  // shows.
  function automatic real level(input logic [1:0] channel);
    case (channel)
      2'b00:   return 1.00;
      2'b01:   return 1.05;
      2'b10:   return 1.10;
      default: return 1.30;
    endcase
  endfunction

  logic idle_seen = 1'b1;
  logic [1:0] sel_seen = 2'b00;
  realtime ready_at = 0.0;
  int unsigned change = 0;

  // restart settling on every wake-up and every channel step while awake
  always @(pd, sel, test) begin
    change++;
    settled = 1'b0;
    if (pd !== 1'b0 || test !== 1'b0) begin
      vo = 0.0;
      idle_seen = 1'b1;
    end else begin
      if (idle_seen) ready_at = $realtime + WAKE_US * 1000.0;
      else if (sel !== sel_seen) ready_at = $realtime + STEP_US * 1000.0;
      idle_seen = 1'b0;
      settle(change, ready_at > $realtime ? ready_at - $realtime : 0.0);
    end
    sel_seen = sel;
  end

  // reach the channel's level once nothing has moved for the settling time
  task automatic settle(input int unsigned mine, input realtime wait_ns);
    fork
      begin
        #(wait_ns);
        if (change == mine && !$isunknown(sel)) begin
          vo = level(sel);
          settled = 1'b1;
        end
      end
    join_none
  endtask

endmodule
