// Read access and read energy of the rf16x16 model, on the words that the model bench reads on transistors.
`timescale 1ns/1ps
module access_tb;
  logic        CLK = 1'b0, RST_N = 1'b0, CE = 1'b0, WE = 1'b0, TSEL = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;
  real         period, changed_at;
  int          tsel = 0;

  rf16x16 dut (.*);

  initial begin
    void'($value$plusargs("tsel=%d", tsel));
    TSEL = tsel != 0;
    period = tsel != 0 ? 8.0 : 12.0;
    forever begin
      #(period/2) CLK = 1'b1;
      #(period/2) CLK = 1'b0;
    end
  end

  always @(Q) changed_at = $realtime;

  task automatic cycle(logic write, logic [3:0] address, logic [15:0] data);
    @(negedge CLK);
    #(period/2 - 2.0);
    CE = 1'b1;
    WE = write;
    A  = address;
    D  = data;
  endtask

  // The read's access runs from its rising edge to the last Q bit that changed. An idle cycle
  // follows, so that the next input change falls in the cycle after it.
  task automatic read(logic [3:0] address, logic [15:0] want, output real access);
    real start;
    cycle(0, address, '0);
    @(posedge CLK);
    start = $realtime;
    @(negedge CLK);
    #(period/2 - 2.0);
    CE = 1'b0;
    access = changed_at - start;
    if (Q !== want)
      $display("FAIL read of word %0d: Q = %h, expected %h", address, Q, want);
  endtask

  real rise, fall, unused, start_pj;

  initial begin
    #(2.5*period) RST_N = 1'b1;

    // WORDS
    // Word 0 stores 1 in bit 15 with the flip bit 0, word 1 stores 1 there with the flip bit 1.
    cycle(1, 4'd0, 16'h8000);
    cycle(1, 4'd1, 16'h0004);
    cycle(1, 4'd2, 16'h5555);
    cycle(1, 4'd3, 16'haaaa);

    // ACCESS
    read(4'd0, 16'h8000, rise);
    read(4'd1, 16'h0004, fall);

    // ENERGY
    // From 5555 to aaaa every Q toggles, as on the energy bench.
    read(4'd2, 16'h5555, unused);
    start_pj = dut.energy_pj;
    read(4'd3, 16'haaaa, unused);

    $display("model_access_rise = %.4f", rise);
    $display("model_access_fall = %.4f", fall);
    $display("model_read_pj = %.4f", dut.energy_pj - start_pj);
    $finish;
  end
endmodule
