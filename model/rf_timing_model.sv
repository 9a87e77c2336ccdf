// Clock buffer, precharge, capture phases, word-line enable, sense and write enables of rf16x16.
`timescale 1ns/1ps
module rf_timing_model (
  input  logic CLK,
  input  logic CE_L,
  input  logic WE_L,
  input  logic WR,
  input  logic TSEL_L,
  output logic CAP,
  output logic CAPD,
  output logic PCH_B,
  output logic WLEN,
  output logic SAE,
  output logic WDEN,
  output logic READ,     // pulses at the start of each read, for the energy count
  output logic FAST      // the tap of the read in flight
);
  `include "rf16x16_params.svh"

  int  cycle = 0;
  logic open = 1'b1;     // capture latches transparent

  initial begin
    PCH_B = 1'b0;
    WLEN  = 1'b0;
    SAE   = 1'b0;
    WDEN  = 1'b0;
    READ  = 1'b0;
    FAST  = 1'b0;
  end

  assign CAP  = open;
  assign CAPD = open & WR;

  // RISING EDGE
  always @(posedge CLK) begin
    cycle++;
    open  <= #(T_CLK_CAP) 1'b0;
    PCH_B <= #(T_CLK_PCH) 1'b1;
    fork
      access(cycle);
    join_none
  end

  // The captured CE, WE and TSEL are taken once the latches have closed, as WLSTART and the tap
  // mux see them. Each edge then runs from the clock on its own, so any order of the stage times
  // holds.
  task automatic access(int id);
    logic enable, write, fast;
    #(T_CLK_CAP);
    enable = CE_L;
    write  = WE_L;
    fast   = TSEL_L;
    if (enable === 1'b0)
      return;

    if (write !== 1'b1) begin
      READ <= 1'b1;
      READ <= #(0.001) 1'b0;
      FAST = fast;
    end
    fork
      begin
        #(after(T_CLK_WLEN));
        if (live(id))
          WLEN = enable;
      end
      begin
        #(after(T_CLK_WLEN_OFF));
        if (live(id) && write === 1'b0)
          WLEN = 1'b0;
      end
      begin
        #(after(T_CLK_WDEN));
        if (live(id) && write !== 1'b0)
          WDEN = write === 1'b1 ? enable : 1'bx;
      end
      begin
        #(after(T_CLK_WLEN + T_WLEN_WL + (fast === 1'b1 ? T_WL_SAE_FAST : T_WL_SAE_SLOW)));
        if (live(id) && write !== 1'b1)
          SAE = (enable === 1'b1 && write === 1'b0 && fast !== 1'bx) ? 1'b1 : 1'bx;
      end
    join
  endtask

  function automatic real after(real time_from_clock);
    return time_from_clock > T_CLK_CAP ? time_from_clock - T_CLK_CAP : 0.0;
  endfunction

  function automatic bit live(int id);
    return id == cycle && CLK === 1'b1;
  endfunction

  // FALLING EDGE
  // Word line and WDEN go first, then SAE clears and precharge returns, and only then do the
  // capture latches open.
  always @(negedge CLK) begin
    WLEN  <= #(T_FALL_WLEN) 1'b0;
    WDEN  <= #(T_FALL_WDEN) 1'b0;
    SAE   <= #(T_FALL_SAE) 1'b0;
    PCH_B <= #(T_FALL_PCH) 1'b0;
    open  <= #(T_FALL_CAP) 1'b1;
  end
endmodule
