// Input capture latches of rf16x16, open while PCH_B is low.
module rf_ctrl (
  input  logic        PCH_B,
  input  logic        RST_N,
  input  logic        CE,
  input  logic        WE,
  input  logic        TSEL,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic        CE_L,
  output logic        WE_L,
  output logic        TSEL_L,
  output logic [3:0]  A_L,
  output logic [15:0] D_L
);

  // RST_N only gates the data of the CE and WE latches. A closed latch ignores it,
  // so an access already in flight completes.
  always_latch begin
    if (!PCH_B) begin
      CE_L   <= CE & RST_N;
      WE_L   <= WE & RST_N;
      TSEL_L <= TSEL;
      A_L    <= A;
      D_L    <= D;
    end
  end

endmodule
