`timescale 1ns / 1ps
// eupsa_regs: EUPSA's register block on an 8-bit bus with a 4-bit address, clocked by CLK_LOGIC.
// Writes are synchronous (wdata is taken at the rising edge of clk while we = 1); reads are a
// multiplexer of the registers, valid in the same cycle, so the status (and its lock bit) can be
// read with CLK_LOGIC stopped.
// Ports: clk, rst (asynchronous, active high), addr, wdata, we, rdata; control outputs to the
// sequencer; status inputs from it.
// Map (reset value in brackets):
//   0x0 CTRL    rw  [0] enable (0), [1] force_band (0), [2] force_state (0)
//   0x1 NDIV    rw  [4:0] N = 16 + P (30); bit 4 reads 1, and a write sets P = wdata[3:0]
//   0x2 FBAND   rw  [3:0] forced band code (0)
//   0x3 FSTATE  rw  [2:0] forced state (0): 0 OFF, 1 BIAS, 2 SEARCH, 3 FLL, 4 HANDOFF, 5 LOCKED,
//                   6 REACQUIRE, 7 ERROR
//   0x4 STATUS  ro  [2:0] state, [3] lock, [4] error (either flag), [5] out of band (DR-6),
//                   [6] FLL timeout on both bands, [7] one loss of lock since the search
//   0x5 BAND    ro  [3:0] band code on B3..B0
//   0x6 COUNT0  ro  last count [7:0]: the latest window      0x7 COUNT1  ro  last count [10:8]
//   0x8 BCOUNT0 ro  the chosen band's count [7:0]             0x9 BCOUNT1 ro  [10:8]
//   others read 0 (Release 4 adds the monitor's counts and pass/fail here).
module eupsa_regs (
    input  logic        clk,
    input  logic        rst,
    input  logic [ 3:0] addr,
    input  logic [ 7:0] wdata,
    input  logic        we,
    output logic [ 7:0] rdata,
    output logic        enable,
    output logic        force_band,
    output logic        force_state,
    output logic [ 3:0] n_code,
    output logic [ 3:0] forced_band,
    output logic [ 2:0] forced_state,
    input  logic [ 2:0] state,
    input  logic        lock,
    input  logic        err_band,
    input  logic        err_timeout,
    input  logic        lost_once,
    input  logic [ 3:0] band,
    input  logic [10:0] last_count,
    input  logic [10:0] band_count
);
  logic unused_wdata;  // wdata[7:4] has no register bit behind it (a lint marker, no logic)
  assign unused_wdata = &{1'b0, wdata[7:4]};

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      {force_state, force_band, enable} <= 3'b000;
      n_code <= 4'd14;  // N = 30
      forced_band <= 4'd0;
      forced_state <= 3'd0;
    end else if (we)
      case (addr)
        4'h0: {force_state, force_band, enable} <= wdata[2:0];
        4'h1: n_code <= wdata[3:0];
        4'h2: forced_band <= wdata[3:0];
        4'h3: forced_state <= wdata[2:0];
        default: ;  // read-only or unused
      endcase

  always_comb
    case (addr)
      4'h0: rdata = {5'b0, force_state, force_band, enable};
      4'h1: rdata = {3'b0, 1'b1, n_code};
      4'h2: rdata = {4'b0, forced_band};
      4'h3: rdata = {5'b0, forced_state};
      4'h4: rdata = {lost_once, err_timeout, err_band, err_band | err_timeout, lock, state};
      4'h5: rdata = {4'b0, band};
      4'h6: rdata = last_count[7:0];
      4'h7: rdata = {5'b0, last_count[10:8]};
      4'h8: rdata = band_count[7:0];
      4'h9: rdata = {5'b0, band_count[10:8]};
      default: rdata = 8'h00;
    endcase
endmodule
