// Predecoders and word-line drivers of rf16x16.
`timescale 1ns/1ps
module rf_dec_model (
  input  logic [3:0]  A_L,
  input  logic        WLEN,
  output logic [15:0] WL
);
  `include "rf16x16_params.svh"

  initial WL = '0;

  always @(WLEN or A_L) begin
    if (WLEN === 1'b0)
      WL <= #(T_WLEN_WL) '0;
    else if (WLEN === 1'b1 && !$isunknown(A_L))
      WL <= #(T_WLEN_WL) 16'b1 << A_L;
    else
      WL <= #(T_WLEN_WL) 'x;
  end
endmodule
