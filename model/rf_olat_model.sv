// Restoring XORs, reset-dominant output latches and Q drivers of rf16x16.
`timescale 1ns/1ps
module rf_olat_model (
  input  logic [15:0] D1,
  input  logic [15:0] D0,
  input  logic        F1,
  input  logic        F0,
  input  logic        RST_N,
  output logic [15:0] Q,
  output int          toggles    // Q bits changed by reads so far
);
  `include "rf16x16_params.svh"

  initial begin
    Q = 'x;
    toggles = 0;
  end

  for (genvar column = 0; column < 16; column++) begin : bits
    // The flip column's XOR has its rails tied to pass its own bit.
    wire flip1 = column == 2 ? 1'b0 : F1;
    wire flip0 = column == 2 ? 1'b1 : F0;
    wire set   = D1[column] & flip0 | D0[column] & flip1;
    wire reset = D0[column] & flip0 | D1[column] & flip1;

    // Reset wins, RST_N blocks the set, and with neither the latch holds.
    logic target = 1'bx;    // the level last sent towards Q
    always @(set or reset or RST_N) begin
      logic next;
      next = target;
      if (RST_N === 1'b0 || reset === 1'b1)
        next = 1'b0;
      else if (set === 1'b1 && RST_N === 1'b1 && reset === 1'b0)
        next = 1'b1;
      else if (set !== 1'b0 || reset !== 1'b0 || RST_N !== 1'b1)
        next = 1'bx;
      if (next !== target && RST_N === 1'b1 && (set === 1'b1 || reset === 1'b1))
        toggles++;
      if (next !== target) begin
        target = next;
        Q[column] <= #(T_RAIL_Q) next;
      end
    end
  end
endmodule
