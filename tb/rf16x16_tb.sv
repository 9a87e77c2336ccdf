// Self-checking testbench of the rf16x16 model at the datasheet's cycle, setup and hold.
`timescale 1ns/1ps
module rf16x16_tb;
  localparam real SLOW_PERIOD = 12.0;
  localparam real FAST_PERIOD = 8.0;
  localparam real SETUP = 2.0;
  localparam real HOLD = 0.1;
  localparam real RESET_AT = 1.5;       // RST_N falls this long into a cycle marked reset
  localparam real SAMPLE = 0.001;       // checks run this long before the next rising edge
  localparam logic [15:0] OTHERS = 16'hfffb;
  localparam int MAX_CYCLES = 1000;

  typedef enum logic [1:0] {IDLE, WRITE, READ} op_t;

  // What a cycle tests beyond a plain access. Icarus keeps no array of strings, so it is a code.
  typedef enum logic [2:0] {PLAIN, POWER_UP, CE_LOW, RESET_IN_WRITE, WRITE_IN_RESET, RESET_IN_READ,
                            READ_IN_RESET} label_t;

  typedef struct packed {
    op_t         op;
    logic [3:0]  address;
    logic [15:0] data;
    logic        tsel;
    logic        reset;     // RST_N falls RESET_AT into the cycle and rises at the next falling edge
    label_t      label;
  } cycle_t;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CE, WE, TSEL;
  logic [3:0]  A;
  logic [15:0] D;
  wire  [15:0] Q;

  rf16x16 dut (.*);

  cycle_t      sequence_q[MAX_CYCLES];
  int          length = 0;
  logic [15:0] image[16];               // what each cell row must hold
  logic [15:0] expected_q;
  int          checks = 0;
  int          failures = 0;
  bit          watching = 1'b0;         // Q is watched for X and Z from the first release of RST_N

  // CODING
  function automatic logic [15:0] coded(logic [15:0] word);
    return word[2] ? word ^ OTHERS : word;
  endfunction

  function automatic logic [15:0] checkerboard(int word);
    return word % 2 == 0 ? 16'h5555 : 16'haaaa;
  endfunction

  // The word whose stored image is the complement of the checkerboard's.
  function automatic logic [15:0] complement(int word);
    return coded(~coded(checkerboard(word)));
  endfunction

  // REPORTING
  task automatic fail(string message);
    failures++;
    if (failures <= 40)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check(bit good, string message);
    checks++;
    if (!good)
      fail(message);
  endtask

  // SEQUENCE
  function automatic cycle_t make(op_t op, int address, logic [15:0] data, logic tsel, logic reset = 1'b0,
                                  label_t label = PLAIN);
    cycle_t cycle;
    cycle.op = op;
    cycle.address = address[3:0];
    cycle.data = data;
    cycle.tsel = tsel;
    cycle.reset = reset;
    cycle.label = label;
    return cycle;
  endfunction

  task automatic add(op_t op, int address, logic [15:0] data, logic tsel, logic reset = 1'b0,
                     label_t label = PLAIN);
    if (length == MAX_CYCLES)
      $fatal(1, "the sequence is longer than %0d cycles", MAX_CYCLES);
    sequence_q[length] = make(op, address, data, tsel, reset, label);
    length++;
  endtask

  // CE low with WE high and a live address and word, which must change nothing.
  function automatic cycle_t idle(logic tsel, int seed = 0);
    return make(IDLE, seed * 5 + 3, 16'h3c5a ^ (seed * 16'h1111), tsel, 1'b0, CE_LOW);
  endfunction

  task automatic add_idle(logic tsel, int seed = 0);
    cycle_t cycle;
    cycle = idle(tsel, seed);
    add(cycle.op, cycle.address, cycle.data, cycle.tsel, cycle.reset, cycle.label);
  endtask

  // Checkerboard and its inverse into every word and back, then the complement image, which carries
  // a reset in mid-write, an ignored write, a reset in mid-read and an ignored read.
  task automatic add_function(logic tsel);
    for (int pass = 0; pass < 2; pass++) begin
      for (int word = 0; word < 16; word++)
        add(WRITE, word, pass ? ~checkerboard(word) : checkerboard(word), tsel);
      for (int word = 0; word < 16; word++)
        add(READ, word, 'x, tsel);
      add_idle(tsel, pass);
    end

    for (int word = 0; word < 16; word++)
      if (word != 5)
        add(WRITE, word, complement(word), tsel);
    add(WRITE, 5, complement(5), tsel, 1'b1, RESET_IN_WRITE);
    add(WRITE, 7, coded(~coded(complement(7))), tsel, 1'b0, WRITE_IN_RESET);
    add(READ, 6, 'x, tsel, 1'b1, RESET_IN_READ);
    add(READ, 8, 'x, tsel, 1'b0, READ_IN_RESET);
    for (int word = 0; word < 16; word++)
      add(READ, word, 'x, tsel);
  endtask

  // Timing select taken afresh at every edge, with runs of CE low between the accesses.
  task automatic add_timing_select();
    for (int word = 0; word < 16; word++)
      add(WRITE, word, word[0] ? 16'h0004 << (word % 13) : ~(16'h0001 << word), word[1]);
    for (int word = 0; word < 16; word++) begin
      add(READ, word, 'x, word[0] ^ word[2]);
      if (word % 4 == 3) begin
        add_idle(~word[2], word);
        add_idle(word[2], word + 1);
      end
    end
    for (int word = 15; word >= 0; word--)
      add(READ, word, 'x, ~word[0]);
  endtask

  // STIMULUS
  task automatic apply(cycle_t cycle);
    CE   = cycle.op != IDLE;
    WE   = cycle.op == WRITE || cycle.op == IDLE;
    TSEL = cycle.tsel;
    A    = cycle.address;
    D    = cycle.op == READ ? ~coded(image[cycle.address]) : cycle.data;
  endtask

  // Between hold and setup every input but RST_N is unknown.
  task automatic unknown();
    CE   = 1'bx;
    WE   = 1'bx;
    TSEL = 1'bx;
    A    = 'x;
    D    = 'x;
  endtask

  // EXPECTED STATE
  // blocked: RST_N was low at the edge that captured the access.
  task automatic expect_cycle(cycle_t cycle, bit blocked, bit reset_now);
    if (!blocked && cycle.op == WRITE)
      image[cycle.address] = coded(cycle.data);
    if (!blocked && cycle.op == READ)
      expected_q = coded(image[cycle.address]);
    if (blocked || reset_now)
      expected_q = '0;
  endtask

  function automatic string op_name(op_t op);
    case (op)
      WRITE:   return "write";
      READ:    return "read";
      default: return "idle";
    endcase
  endfunction

  function automatic string label_name(label_t label);
    case (label)
      POWER_UP:       return ", power-up reset";
      CE_LOW:         return ", CE low";
      RESET_IN_WRITE: return ", reset in mid-write";
      WRITE_IN_RESET: return ", write under reset";
      RESET_IN_READ:  return ", reset in mid-read";
      READ_IN_RESET:  return ", read under reset";
      default:        return "";
    endcase
  endfunction

  task automatic check_cycle(int index, cycle_t cycle);
    string name;
    name = $sformatf("cycle %0d (%s word %0d%s)", index, op_name(cycle.op), cycle.address, label_name(cycle.label));
    // A read of a word never written has nothing to compare, so it counts as a failure.
    check(!$isunknown(expected_q) && Q === expected_q, $sformatf("%s: Q is %h, expected %h", name, Q, expected_q));
    for (int word = 0; word < 16; word++)
      if (dut.array.stored[word] !== image[word]) begin
        fail($sformatf("%s: word %0d stores %h, expected %h", name, word, dut.array.stored[word], image[word]));
        break;
      end
    checks++;
  endtask

  // RESET TEST
  always @(Q)
    if (watching)
      check(!$isunknown(Q), $sformatf("Q is %b after reset", Q));

  always @(posedge RST_N)
    if (!watching) begin
      watching = 1'b1;
      check(!$isunknown(Q), $sformatf("Q is %b as RST_N is released", Q));
    end

  // RUN
  initial begin
    cycle_t cycle;
    real    period;
    bit     blocked, reset_now, release_at_fall;

    foreach (image[word])
      image[word] = 'x;

    // Power-up under reset at slow timing, released at the second falling edge.
    add(IDLE, 0, '0, 1'b0, 1'b1, POWER_UP);
    add_idle(1'b0, 1);
    add_function(1'b0);
    add_idle(1'b0, 7);
    add_function(1'b1);
    add_idle(1'b1, 9);
    add_timing_select();

    expected_q = '0;
    release_at_fall = 1'b0;
    apply(sequence_q[0]);
    #(SETUP);

    for (int index = 0; index < length; index++) begin
      cycle = sequence_q[index];
      period = cycle.tsel ? FAST_PERIOD : SLOW_PERIOD;

      // RISING EDGE
      blocked = RST_N !== 1'b1;
      reset_now = cycle.reset || release_at_fall;
      CLK = 1'b1;
      #(HOLD);
      unknown();
      if (cycle.reset) begin
        #(RESET_AT - HOLD);
        RST_N = 1'b0;
        #(period / 2 - RESET_AT);
      end
      else
        #(period / 2 - HOLD);

      // FALLING EDGE
      CLK = 1'b0;
      if (release_at_fall)
        RST_N = 1'b1;
      release_at_fall = cycle.reset;
      if (!RST_N)
        check(Q === '0, $sformatf("cycle %0d: Q is %h under reset", index, Q));
      #(period / 2 - SETUP);

      // SETUP OF THE NEXT EDGE
      if (index + 1 < length)
        apply(sequence_q[index + 1]);
      else
        apply(idle(cycle.tsel));
      #(SETUP - SAMPLE);
      expect_cycle(cycle, blocked, reset_now);
      check_cycle(index, cycle);
      #(SAMPLE);
    end

    $display("logic bench: %0d cycles, %0d checks, %0d failures", length, checks, failures);
    $finish;
  end
endmodule
