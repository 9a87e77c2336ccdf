// Flip-rail drivers of rf16x16, from the flip column's sense amplifier to fifteen XORs.
`timescale 1ns/1ps
module rf_rails_model (
  input  logic D1,
  input  logic D0,
  output logic F1,
  output logic F0
);
  `include "rf16x16_params.svh"

  // T_SAE_RAIL runs from SAE, so the buffers take what the latch leaves of it.
  localparam real BUFFER = T_SAE_RAIL > T_SAE_D ? T_SAE_RAIL - T_SAE_D : 0.0;

  initial begin
    F1 = 1'b0;
    F0 = 1'b0;
  end

  always @(D1) F1 <= #(BUFFER) D1;
  always @(D0) F0 <= #(BUFFER) D0;
endmodule
