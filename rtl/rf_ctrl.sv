// Input capture latches of rf16x16, open while the precharge phase is on.
module rf_ctrl (
  input  logic        CAP,     // high in the precharge phase, falls straight from the clock pin
  input  logic        CAPD,    // as CAP, but high only ahead of a write
  input  logic        RST_N,
  input  logic        CE,
  input  logic        WE,
  input  logic        TSEL,
  input  logic [15:0] D,
  output logic        WR,
  output logic        CE_L,
  output logic        WE_L,
  output logic        TSEL_L,
  output logic [15:0] D_L
);

  // RST_N only gates the data of the CE and WE latches. A closed latch ignores it,
  // so an access already in flight completes.
  always_latch begin
    if (CAP) begin
      CE_L   <= CE & RST_N;
      WE_L   <= WE & RST_N;
      TSEL_L <= TSEL;
    end
  end

  // rf_timing opens the data latches only ahead of a write, so a read spends no clock charge on them.
  assign WR = CE & WE;

  always_latch begin
    if (CAPD)
      D_L <= D;
  end

endmodule
