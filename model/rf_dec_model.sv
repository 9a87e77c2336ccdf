// Address latches, predecoders and word-line drivers of rf16x16.
`timescale 1ns/1ps
module rf_dec_model (
  input  logic [3:0]  A,
  input  logic        CAP,
  input  logic        WLEN,
  output logic [15:0] WL
);
  `include "rf16x16_params.svh"

  logic [3:0] a_l;

  initial WL = '0;

  // ADDRESS LATCHES
  always_latch begin
    if (CAP)
      a_l <= A;
  end

  // PREDECODERS AND DRIVERS
  always @(WLEN or a_l) begin
    if (WLEN === 1'b0)
      WL <= #(T_WLEN_WL) '0;
    else if (WLEN === 1'b1 && !$isunknown(a_l))
      WL <= #(T_WLEN_WL) 16'b1 << a_l;
    else
      WL <= #(T_WLEN_WL) 'x;
  end
endmodule
