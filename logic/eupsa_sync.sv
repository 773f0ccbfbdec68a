`timescale 1ns / 1ps
// eupsa_sync: two-flop synchroniser of one level signal into the clock domain of `clk`.
// Ports: clk (destination clock), rst (asynchronous, active high; the flops go to RESET_VALUE),
// d (asynchronous level), q (d after two edges of clk).
// Used for OUTSIDE into CLK_LOGIC and for the release of the reset. A level that changes near an
// edge may leave the first flop undecided; the second gives it a whole clock period (12.8 ns at
// 78.125 MHz) to settle, and OUTSIDE is a latch that stays set until CLR, so nothing is missed.
module eupsa_sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst,
    input  logic d,
    output logic q
);
  logic meta;  // first stage: may be undecided for part of a cycle

  always_ff @(posedge clk or posedge rst)
    if (rst) {q, meta} <= {2{RESET_VALUE}};
    else {q, meta} <= {meta, d};
endmodule
