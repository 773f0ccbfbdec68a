`timescale 1ns / 1ps
// eupsa_band_counter: counts DIV2's edges, both of them, in DIV2's own clock domain while the window
// gate is open (design review DR-2: DIV2 is a clock, never sampled by CLK_LOGIC).
// Ports: div2 (DIV2 = DIV / 2, 71 - 88 MHz over the bands), clr (asynchronous clear, active high,
// from a CLK_LOGIC flop: held while the gate is closed before each window), gate (the window, from a
// CLK_LOGIC flop: W = 256 logic cycles), count (edges seen in the window; held once the gate closes).
// Equation: count = 2 W f_DIV2 / f_logic = 512 f_DIV2 / 78.125 MHz, within 1 count: on target
// (f_vco = N f_ref, so f_DIV2 = f_ref / 2 = f_logic) it is 512.
// Note. The gate is synchronised into each edge's domain by two flops of its own, so the rising-edge
// counter counts the rising edges inside the window and the falling-edge counter the falling ones: at
// DIV2's 50 % duty they are edges half a DIV2 period apart, and their number in a window of length
// W / f_logic is 512 f_DIV2 / f_logic rounded up or down. Each side saturates at 1023 so that a count
// can never wrap onto the target. The count settles three DIV2 edges after the gate falls (two
// synchroniser stages, one count); the sequencer reads it seven logic cycles after the gate falls
// (at least 3 per DR-2: three DIV2 edges take at most 3.3 logic cycles at 71 MHz, 7 down to 34 MHz),
// when it no longer moves, so the multi-bit crossing into CLK_LOGIC needs no synchroniser.
// clr empties both counters and their synchronisers asynchronously: with the oscillator stopped
// (no DIV2 edges) the count reads 0, never the last window's value. clr is released while the gate
// is closed, so its release near a DIV2 edge cannot start a count.
module eupsa_band_counter (
    input  logic        div2,
    input  logic        clr,
    input  logic        gate,
    output logic [10:0] count
);
  logic gate_r1, gate_r2;  // gate synchronised to DIV2's rising edges
  logic gate_f1, gate_f2;  // gate synchronised to DIV2's falling edges
  logic [9:0] cnt_r;  // rising edges in the window: 256 on target
  logic [9:0] cnt_f;  // falling edges in the window: 256 on target

  always_ff @(posedge div2 or posedge clr)
    if (clr) begin
      {gate_r2, gate_r1} <= 2'b00;
      cnt_r <= '0;
    end else begin
      {gate_r2, gate_r1} <= {gate_r1, gate};
      if (gate_r2 && cnt_r != '1) cnt_r <= cnt_r + 10'd1;
    end

  always_ff @(negedge div2 or posedge clr)
    if (clr) begin
      {gate_f2, gate_f1} <= 2'b00;
      cnt_f <= '0;
    end else begin
      {gate_f2, gate_f1} <= {gate_f1, gate};
      if (gate_f2 && cnt_f != '1) cnt_f <= cnt_f + 10'd1;
    end

  assign count = {1'b0, cnt_r} + {1'b0, cnt_f};
endmodule
