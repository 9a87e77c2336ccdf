// Real-number model of rf16x16 around its own capture logic.
`timescale 1ns/1ps
module rf16x16 (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CE,
  input  logic        WE,
  input  logic        TSEL,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);
  `include "rf16x16_params.svh"

  logic        cap, capd, wr, ce_l, we_l, tsel_l;
  logic [15:0] d_l;
  logic        pch_b, wlen, sae, wden, read, fast;
  logic [15:0] wl, d1, d0, decided;
  logic        f1, f0;
  int          toggles;

  // CONTROL
  rf_ctrl ctrl (.CAP(cap), .CAPD(capd), .RST_N, .CE, .WE, .TSEL, .D, .WR(wr), .CE_L(ce_l), .WE_L(we_l),
                .TSEL_L(tsel_l), .D_L(d_l));

  rf_timing_model timing (.CLK, .CE_L(ce_l), .WE_L(we_l), .WR(wr), .TSEL_L(tsel_l), .CAP(cap), .CAPD(capd),
                          .PCH_B(pch_b), .WLEN(wlen), .SAE(sae), .WDEN(wden), .READ(read), .FAST(fast));

  // ARRAY
  rf_dec_model decoder (.A, .CAP(cap), .WLEN(wlen), .WL(wl));

  rf_array_model array (.WL(wl), .PCH_B(pch_b), .SAE(sae), .WDEN(wden), .D_L(d_l), .D1(d1), .D0(d0),
                        .DECIDED(decided));

  rf_rails_model rails (.SAE(sae), .DECIDED(decided[2]), .F1(f1), .F0(f0));

  // OUTPUTS
  rf_olat_model outputs (.D1(d1), .D0(d0), .F1(f1), .F0(f0), .RST_N, .Q, .toggles);

  // READ ENERGY
  real energy_pj = 0.0;
  int  reads = 0;
  real access_pj = 0.0;    // every block but the output latches

  always @(posedge read) begin
    reads++;
    access_pj += E_CTRL + (fast === 1'b1 ? E_TIMING_FAST : E_TIMING_SLOW) + E_DEC + 14.0*E_COLUMN + E_CRITICAL_COLUMN
                 + E_FLIP_COLUMN;
  end

  always @(reads or toggles)
    energy_pj = access_pj + toggles*E_OLAT;
endmodule
