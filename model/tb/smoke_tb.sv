// Short self-checking run of the rf16x16 model: reset, two writes, reads back, stored image and energy.
`timescale 1ns/1ps
module smoke_tb;
  logic        CLK = 1'b0, RST_N = 1'b0, CE = 1'b0, WE = 1'b0, TSEL = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;
  int          failures = 0;

  rf16x16 dut (.*);

  always #6 CLK = ~CLK;

  // Inputs change 2 ns before the rising edge, as the datasheet's setup allows.
  task automatic cycle(logic enable, logic write, logic [3:0] address, logic [15:0] data);
    @(negedge CLK);
    #4;
    CE = enable;
    WE = write;
    A  = address;
    D  = data;
  endtask

  task automatic expect_q(logic [15:0] want, string what);
    @(negedge CLK);
    if (Q !== want) begin
      $display("FAIL %s: Q = %h, expected %h", what, Q, want);
      failures++;
    end
  endtask

  initial begin
    // RESET
    #1;
    if (Q !== 16'h0000) begin
      $display("FAIL reset: Q = %h", Q);
      failures++;
    end
    #10 RST_N = 1'b1;

    // WRITES AND READS
    cycle(1, 1, 4'd3, 16'h5555);
    cycle(1, 1, 4'd9, 16'haaaa);
    cycle(1, 0, 4'd3, 16'h0000);
    cycle(0, 0, 4'd0, 16'h0000);
    expect_q(16'h5555, "read of word 3");
    cycle(1, 0, 4'd9, 16'h0000);
    cycle(0, 0, 4'd0, 16'h0000);
    expect_q(16'haaaa, "read of word 9");

    // Q holds with CE low, and RST_N clears it.
    cycle(0, 0, 4'd3, 16'h0000);
    cycle(0, 0, 4'd0, 16'h0000);
    expect_q(16'haaaa, "hold with CE low");
    RST_N = 1'b0;
    #2;
    if (Q !== 16'h0000) begin
      $display("FAIL RST_N: Q = %h", Q);
      failures++;
    end
    RST_N = 1'b1;

    // STORED IMAGE
    if (dut.array.stored[3] !== 16'haaae || dut.array.stored[9] !== 16'haaaa) begin
      $display("FAIL stored image: %h %h", dut.array.stored[3], dut.array.stored[9]);
      failures++;
    end
    if (dut.reads !== 2 || !(dut.energy_pj > 0.0)) begin
      $display("FAIL energy count: %0d reads, %f pJ", dut.reads, dut.energy_pj);
      failures++;
    end

    $display("model smoke: %0d failures, %0d reads, %.3f pJ", failures, dut.reads, dut.energy_pj);
    $finish;
  end
endmodule
