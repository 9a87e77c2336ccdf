// Flip-rail drivers of rf16x16, from the flip column's sense amplifier to fifteen XORs.
`timescale 1ns/1ps
module rf_rails_model (
  input  logic SAE,
  input  logic DECIDED,    // the flip column's latch
  output logic F1,
  output logic F0
);
  `include "rf16x16_params.svh"

  initial begin
    F1 = 1'b0;
    F0 = 1'b0;
  end

  // The latch has resolved by the time the rails move, so its decision is taken then.
  always @(posedge SAE)
    fork
      begin
        #(T_SAE_RAIL);
        F1 = DECIDED;
        F0 = ~DECIDED;
      end
    join_none

  always @(negedge SAE) begin
    F1 <= #(T_SAE_RAIL) 1'b0;
    F0 <= #(T_SAE_RAIL) 1'b0;
  end
endmodule
