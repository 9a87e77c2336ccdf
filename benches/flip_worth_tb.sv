// Runs a register-file trace through the rf16x16 model and counts, for every cell, the cycles that it holds 1.
`timescale 1ns/1ps

module flip_worth_tb;

  localparam int WORDS = 16;
  localparam int BITS = 16;
  localparam int FLIP_BIT = 2;
  localparam logic [15:0] OTHERS = 16'hFFFB;
  localparam real HOLD = 1.0;       // inputs move this long after the edge, well past the 0.1 ns hold
  localparam real CHECK = 1.0;      // results are taken this long before the next edge

  logic CLK = 1'b0, RST_N = 1'b0, CE = 1'b0, WE = 1'b0, TSEL = 1'b0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;

  rf16x16 dut (.CLK, .RST_N, .CE, .WE, .TSEL, .A, .D, .Q);

  real period = 12.0;
  string trace_path, result_path;
  int trace, result;

  // BOOKKEEPING
  logic [15:0] written [WORDS];       // what a plain array holds: the word as written
  logic [15:0] image [WORDS];         // what the model's cells hold after the write
  bit seen [WORDS];
  longint first [WORDS];              // cycle of the first write, from which a word's cells count
  longint since [WORDS];              // cycle of the last write
  longint ones_flip [WORDS*BITS];
  longint ones_plain [WORDS*BITS];
  longint cycle = 0, writes = 0, reads = 0, read_errors = 0, image_errors = 0, unknown = 0;

  function automatic logic [15:0] coded(input logic [15:0] word);
    return word[FLIP_BIT] ? word ^ OTHERS : word;
  endfunction

  // The cells of a word held their image from its last write until this cycle.
  task automatic hold_until(input int word, input longint now);
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      if (image[word][bit_index]) ones_flip[word*BITS + bit_index] += now - since[word];
      if (written[word][bit_index]) ones_plain[word*BITS + bit_index] += now - since[word];
    end
  endtask

  bit running = 0;
  always begin
    wait (running);
    #(period/2) CLK = ~CLK;
  end

  initial begin
    int code, write, address, data;
    bit pending, current_write;
    int current_address;
    logic [15:0] current_data;

    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace=FILE");
    if (!$value$plusargs("result=%s", result_path)) $fatal(1, "no +result=FILE");
    if ($value$plusargs("tsel=%d", code)) TSEL = code[0];
    period = TSEL ? 8.0 : 12.0;
    running = 1;
    trace = $fopen(trace_path, "r");
    if (trace == 0) $fatal(1, "cannot open %s", trace_path);
    for (int k = 0; k < WORDS*BITS; k++) begin
      ones_flip[k] = 0;
      ones_plain[k] = 0;
    end
    for (int word = 0; word < WORDS; word++) seen[word] = 0;

    // RESET
    // RST_N rises in the low phase two cycles ahead of the first access.
    repeat (2) @(posedge CLK);
    #(period/2);
    RST_N = 1'b1;
    @(posedge CLK);
    #(HOLD);

    // TRACE
    pending = 0;
    forever begin
      code = $fscanf(trace, "%d %h %h\n", write, address, data);
      if (code != 3 && code != -1) $fatal(1, "garbled trace line after %0d accesses", cycle);
      CE = code == 3;
      WE = code == 3 && write != 0;
      A = address[3:0];
      D = data[15:0];
      if (!pending && code != 3) break;

      #(period - HOLD - CHECK);
      if (pending) begin
        if (current_write) begin
          if (seen[current_address]) hold_until(current_address, cycle);
          else first[current_address] = cycle;
          seen[current_address] = 1;
          since[current_address] = cycle;
          written[current_address] = current_data;
          image[current_address] = dut.array.stored[current_address];
          if (image[current_address] !== coded(current_data)) image_errors++;
          writes++;
        end else begin
          if ($isunknown(Q)) unknown++;
          else if (seen[current_address] && Q !== written[current_address]) read_errors++;
          reads++;
        end
        cycle++;
      end

      // The access presented above is captured at this edge.
      @(posedge CLK);
      pending = code == 3;
      current_write = WE;
      current_address = A;
      current_data = D;
      #(HOLD);
      if (!pending) break;
    end

    // RESULT
    result = $fopen(result_path, "w");
    if (result == 0) $fatal(1, "cannot write %s", result_path);
    $fdisplay(result, "# word bit cycles ones_flipped ones_plain");
    for (int word = 0; word < WORDS; word++) begin
      if (seen[word]) hold_until(word, cycle);
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        $fdisplay(result, "%0d %0d %0d %0d %0d", word, bit_index, seen[word] ? cycle - first[word] : 0,
                  ones_flip[word*BITS + bit_index], ones_plain[word*BITS + bit_index]);
    end
    $fclose(result);
    $display("accesses = %0d", cycle);
    $display("writes = %0d", writes);
    $display("reads = %0d", reads);
    $display("read_errors = %0d", read_errors);
    $display("unknown_reads = %0d", unknown);
    $display("image_errors = %0d", image_errors);
    $finish;
  end

endmodule
