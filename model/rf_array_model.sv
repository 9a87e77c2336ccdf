// Cells, precharge, write drivers and sense amplifiers of the sixteen columns of rf16x16.
`timescale 1ns/1ps
module rf_array_model (
  input  logic [15:0] WL,
  input  logic        PCH_B,
  input  logic        SAE,
  input  logic        WDEN,
  input  logic [15:0] D_L,
  output logic [15:0] D1,
  output logic [15:0] D0,
  output logic [15:0] DECIDED    // what each latch resolved at the last SAE
);
  `include "rf16x16_params.svh"

  logic [15:0] stored [16];    // as the cells hold it, the other bits inverted when bit 2 is one
  logic [15:0] opened = '0;    // word lines raised since precharge ended

  initial begin
    foreach (stored[word])
      stored[word] = 'x;
    D1 = '0;
    D0 = '0;
    DECIDED = 'x;
  end

  function automatic logic [15:0] coded(logic [15:0] data);
    return data ^ ({16{data[2]}} & 16'hfffb);
  endfunction

  // Bits that a write cut short leaves unknown.
  function automatic logic [15:0] partial(logic [15:0] old, logic [15:0] data);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      partial[bit_index] = old[bit_index] === data[bit_index] ? old[bit_index] : 1'bx;
  endfunction

  // WRITE
  // Only one word line opens at a time, so a row found here is copied by commit before the
  // next event can change it.
  int row;

  always @(WL or WDEN)
    for (int word = 0; word < 16; word++)
      if (WL[word] === 1'b1 && WDEN === 1'b1) begin
        row = word;
        fork
          commit(row);
        join_none
      end
      else if (WL[word] !== 1'b0 && WDEN !== 1'b0)
        stored[word] = partial(stored[word], coded(D_L));

  task automatic commit(int word);
    #(T_WRITE);
    if (WL[word] === 1'b1 && WDEN === 1'b1)
      stored[word] = coded(D_L);
    else
      stored[word] = partial(stored[word], coded(D_L));
  endtask

  // READ
  always @(WL or PCH_B) begin
    if (PCH_B === 1'b0)
      opened = '0;
    else
      opened = opened | WL;
  end

  // With no word line or with two, the latch sees no defined split and may resolve either way.
  always @(posedge SAE) begin
    logic [15:0] data;
    data = 'x;
    if (SAE === 1'b1 && !$isunknown(opened) && $onehot(opened))
      for (int word = 0; word < 16; word++)
        if (opened[word])
          data = stored[word];
    DECIDED = data;
    D1 <= #(T_SAE_D) data;
    D0 <= #(T_SAE_D) ~data;
  end

  always @(negedge SAE) begin
    D1 <= #(T_SAE_D) '0;
    D0 <= #(T_SAE_D) '0;
  end
endmodule
