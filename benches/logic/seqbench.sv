// ----------------------------------------------------------------------------
// seqbench.sv: self-checking bench of the macro's logic model
// ----------------------------------------------------------------------------
// Plusargs +model_params=PATH (read by the core) and +trim=CODE (7 unless
// given); SDF is defined as the path of the sequencer's clock-path delays.
`timescale 1ns / 1ps

module seqbench;

  // ==========================================================================
  // timing
  // ==========================================================================
  localparam real PERIOD = 5.0;   // 200 MHz, CLK rises at 2.5 + 5k ns
  localparam real SETUP  = 1.5;   // pins change this long before CLK rise
  localparam real READ   = 0.6;   // outputs read after CLK fall, past the capture
  localparam real HELD   = 0.05;  // outputs still the last cycle's this long before CLK fall
  localparam real TO_NEXT = PERIOD / 2 - SETUP - READ;

  // ==========================================================================
  // macro
  // ==========================================================================
  logic        CLK = 1'b0, RST_N = 1'b1, CMD_SEARCH = 1'b0, CMD_WRITE = 1'b0;
  logic [4:0]  ADDR = '0;
  logic [15:0] WDATA = '0, WCARE = '0, KEY = '0;
  logic [3:0]  TRIM;
  logic [15:0] MATCH;
  logic        MATCH_RSV, ERR;

  tcam16x16_model dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  initial begin
    int code;
    if (!$value$plusargs("trim=%d", code)) code = 7;
    TRIM = 4'(code);
`ifdef SDF
    $sdf_annotate(`SDF, dut.sequencer);
`endif
  end

  // ==========================================================================
  // reference
  // ==========================================================================
  logic [15:0] reference_x [17];
  logic [15:0] reference_y [17];
  logic [16:0] reference_valid = '0;
  logic [16:0] reference_written = '0;

  function automatic logic [16:0] expected_flags(input logic [15:0] key);
    logic [16:0] flags;
    for (int row = 0; row < 17; row++)
      flags[row] = reference_valid[row]
                   && (((key & reference_y[row]) | (~key & reference_x[row])) == '0);
    return flags;
  endfunction

  // ==========================================================================
  // checks
  // ==========================================================================
  int checks = 0, failures = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %t: %s", $realtime, name);
    end
  endtask

  // pulse counters
  int sen_pulses = 0, wclk_pulses = 0, valid_pulses = 0;
  always @(posedge dut.sen) sen_pulses++;
  always @(posedge dut.wclk) wclk_pulses++;
  always @(posedge dut.sequencer.valid_clock) valid_pulses++;

  // store disturbance: SEL, WX or WY moving while WCLK is not low
  int  disturbed = 0;
  bit  watching = 1'b0;
  always @(dut.sel, dut.wx, dut.wy) begin
    if (watching && dut.wclk !== 1'b0) disturbed++;
  end

  // outputs held for the whole cycle, up to the next CLK fall
  // The valid bits move 0.14 ns after CLK fall and the flags 0.31 ns after,
  // so MATCH may pass through other values between the two.
  logic [16:0] held_match;
  logic        held_err;
  bit          holding = 1'b0;
  always @(posedge CLK) begin
    #(PERIOD / 2 - HELD);
    if (holding) begin
      check("MATCH held until CLK fall", {MATCH_RSV, MATCH} === held_match);
      check("ERR held until CLK fall", ERR === held_err);
    end
  end

  // search delay: CLK rise to the slowest latched decision
  real search_delay = 0.0;
  int  searches = 0;

  // ==========================================================================
  // one cycle
  // ==========================================================================
  // Starts at the set-up point before CLK rise and ends at the next one.
  // move_to: a write whose ADDR and WDATA change 0.05 ns after CLK fall,
  // while the word line is still high (32 for none).
  task automatic cycle(input string name, input logic search, input logic write,
                       input logic [4:0] address, input logic [15:0] data,
                       input logic [15:0] care, input logic [15:0] key,
                       input logic reset, input logic drop_done, input int move_to);
    logic        search_ok, write_ok, refused;
    logic [16:0] expected_match;
    logic        expected_err;
    int          sen_before, wclk_before, valid_before;
    real         rise_at, fall_at, slowest;

    // pins
    RST_N      = ~reset;
    CMD_SEARCH = search;
    CMD_WRITE  = write;
    ADDR       = address;
    WDATA      = data;
    WCARE      = care;
    KEY        = key;
    if (drop_done) force dut.done = 1'b0;
    sen_before   = sen_pulses;
    wclk_before  = wclk_pulses;
    valid_before = valid_pulses;

    // expected outputs
    search_ok = search & ~write;
    write_ok  = write & ~search & (address <= 5'd16);
    refused   = (search & write) | (write & (address > 5'd16));
    expected_match = '0;
    expected_err   = 1'b0;
    if (!reset) begin
      if (refused) expected_err = 1'b1;
      else if (search_ok && drop_done) expected_err = 1'b1;
      else if (search_ok) expected_match = expected_flags(key);
    end

    // evaluation and capture
    @(posedge CLK);
    rise_at = $realtime;
    @(negedge CLK);
    fall_at = $realtime;
    if (move_to < 32) begin
      #0.05;
      check({name, ": WCLK still high after CLK fall"}, dut.wclk === 1'b1);
      ADDR  = 5'(move_to);
      WDATA = ~data;
      #(READ - 0.05);
    end else begin
      #(READ);
    end
    if (drop_done) release dut.done;

    // reference store
    if (write_ok) begin
      reference_x[address] = care & data;
      reference_y[address] = care & ~data;
      reference_written[address] = 1'b1;
      reference_valid[address] = 1'b1;
    end
    if (reset) reference_valid = '0;

    // outputs
    check({name, ": MATCH"}, {MATCH_RSV, MATCH} === expected_match);
    check({name, ": ERR"}, ERR === expected_err);
    if ({MATCH_RSV, MATCH, ERR} !== {expected_match, expected_err})
      $display("     MATCH_RSV,MATCH,ERR %b %h %b expected %b %h %b", MATCH_RSV, MATCH, ERR,
               expected_match[16], expected_match[15:0], expected_err);
    check({name, ": sequencer outputs known"},
          ^{dut.sen, dut.wclk, dut.sel, dut.wx, dut.wy, dut.keyq} !== 1'bx);

    // pulses
    check({name, ": SEN pulses"}, sen_pulses == sen_before + int'(search_ok));
    check({name, ": WCLK pulses"}, wclk_pulses == wclk_before + int'(write_ok));
    check({name, ": valid clock pulses"}, valid_pulses == valid_before + int'(write_ok | reset));

    // store
    for (int row = 0; row < 17; row++)
      if (reference_written[row])
        check($sformatf("%s: word %0d holds its value", name, row),
              dut.core.x[row] === reference_x[row] && dut.core.y[row] === reference_y[row]);
    if (watching) check({name, ": no SEL, WX or WY move under WCLK"}, disturbed == 0);
    watching = 1'b1;

    // decisions of a search: every row, all by CLK fall
    if (search_ok) begin
      slowest = 0.0;
      for (int row = 0; row < 18; row++) begin
        check($sformatf("%s: row %0d decided", name, row), dut.core.decided_at[row] > rise_at);
        if (dut.core.decided_at[row] > slowest) slowest = dut.core.decided_at[row];
      end
      check({name, ": decisions by CLK fall"}, slowest < fall_at);
      if (slowest - rise_at > search_delay) search_delay = slowest - rise_at;
      searches++;
    end

    held_match = {MATCH_RSV, MATCH};
    held_err   = ERR;
    holding    = 1'b1;
    #(TO_NEXT);
  endtask

  // ==========================================================================
  // commands
  // ==========================================================================
  task automatic write_word(input logic [4:0] address, input logic [15:0] data,
                            input logic [15:0] care);
    cycle($sformatf("write %0d", address), 1'b0, 1'b1, address, data, care, KEY, 1'b0, 1'b0, 32);
  endtask

  task automatic search_key(input string name, input logic [15:0] key);
    cycle(name, 1'b1, 1'b0, ADDR, WDATA, WCARE, key, 1'b0, 1'b0, 32);
  endtask

  task automatic idle(input string name);
    cycle(name, 1'b0, 1'b0, ADDR, WDATA, WCARE, KEY, 1'b0, 1'b0, 32);
  endtask

  // ==========================================================================
  // words
  // ==========================================================================
  localparam logic [15:0] KEY_A = 16'hC3A5;
  localparam logic [15:0] KEY_B = 16'h5A3C;
  localparam logic [15:0] KEY_C = 16'h0FF0;
  localparam logic [15:0] KEY_D = 16'h9137;

  // word r ignores bit r and one more, so that a one-bit miss leaves a few hits
  function automatic logic [15:0] care_of(input int row);
    return ~(16'h0001 << row) & ~(16'h0100 >> (row % 9));
  endfunction

  function automatic logic [15:0] scramble(input logic [15:0] state);
    return {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
  endfunction

  // ==========================================================================
  // sequence
  // ==========================================================================
  initial begin
    logic [15:0] random, data, care;
    int          row;
    $timeformat(-9, 3, " ns", 0);
    #(PERIOD / 2 - SETUP);

    // reset, then a search under reset
    cycle("reset", 1'b0, 1'b0, 5'd0, '0, '0, '0, 1'b1, 1'b0, 32);
    cycle("search under reset", 1'b1, 1'b0, 5'd0, '0, '0, KEY_A, 1'b1, 1'b0, 32);

    // words power up unknown: the valid bits mask them
    search_key("nothing written", KEY_A);

    // every word, then all-match
    for (row = 0; row < 17; row++) write_word(5'(row), KEY_A, care_of(row));
    search_key("all-match", KEY_A);
    check("all-match: every flag", {MATCH_RSV, MATCH} === 17'h1ffff);

    // a one-bit miss in every column
    for (int bit_index = 0; bit_index < 16; bit_index++)
      search_key($sformatf("miss on bit %0d", bit_index), KEY_A ^ (16'h1 << bit_index));

    // back-to-back searches, flags flipping
    search_key("back-to-back, other key", KEY_B);
    search_key("back-to-back, all-match", KEY_A);
    search_key("back-to-back, inverted key", ~KEY_A);
    search_key("back-to-back, all-match again", KEY_A);

    // all don't-care: word 9 hits every key
    write_word(5'd9, KEY_D, 16'h0000);
    search_key("all don't-care, key B", KEY_B);
    search_key("all don't-care, key 0", 16'h0000);
    search_key("all don't-care, key ffff", 16'hFFFF);
    check("all don't-care: word 9 hits", MATCH[9] === 1'b1);

    // adjacent-word misses: words 3, 4 and 5 one bit apart
    write_word(5'd3, KEY_C ^ 16'h8000, 16'hFFFF);
    write_word(5'd4, KEY_C, 16'hFFFF);
    write_word(5'd5, KEY_C ^ 16'h0010, 16'hFFFF);
    search_key("adjacent: word 4", KEY_C);
    check("adjacent: 4 hits, 3 and 5 miss", MATCH[5:3] === 3'b010);
    search_key("adjacent: word 5", KEY_C ^ 16'h0010);
    check("adjacent: 5 hits, 3 and 4 miss", MATCH[5:3] === 3'b100);
    search_key("adjacent: word 3", KEY_C ^ 16'h8000);
    check("adjacent: 3 hits, 4 and 5 miss", MATCH[5:3] === 3'b001);

    // multiple hits on a partly cared key
    write_word(5'd10, KEY_D, 16'hFFFF);
    write_word(5'd11, KEY_D, 16'hFF00);
    write_word(5'd12, KEY_D ^ 16'h0001, 16'hFFFE);
    search_key("multiple hits", KEY_D);
    check("multiple hits: 10, 11 and 12", MATCH[12:10] === 3'b111);
    search_key("multiple hits, low byte off", KEY_D ^ 16'h0003);
    check("multiple hits, low byte off: 11 alone", MATCH[12:10] === 3'b010);

    // reserved word
    write_word(5'd16, KEY_B, 16'hFFFF);
    search_key("reserved word", KEY_B);
    check("reserved word: MATCH_RSV", MATCH_RSV === 1'b1);
    search_key("reserved word, one bit off", KEY_B ^ 16'h0400);
    check("reserved word, one bit off: no MATCH_RSV", MATCH_RSV === 1'b0);

    // writes and searches alternating
    random = 16'hACE1;
    for (int step = 0; step < 8; step++) begin
      row = (5 * step + 1) % 17;
      random = scramble(random);
      data = random;
      random = scramble(random);
      care = random | 16'hF00F;
      write_word(5'(row), data, care);
      search_key($sformatf("alternating %0d, own word", step), data);
      check($sformatf("alternating %0d: word %0d hits", step, row),
            (row == 16 ? MATCH_RSV : MATCH[row]) === 1'b1);
    end

    // refused commands: both commands, and writes above word 16
    cycle("both commands", 1'b1, 1'b1, 5'd2, ~KEY_A, 16'hFFFF, KEY_A, 1'b0, 1'b0, 32);
    for (int address = 17; address < 32; address++)
      cycle($sformatf("write to %0d", address), 1'b0, 1'b1, 5'(address), ~KEY_A, 16'hFFFF,
            KEY_A, 1'b0, 1'b0, 32);
    search_key("after refused commands", KEY_A);

    // missed DONE
    cycle("no DONE", 1'b1, 1'b0, ADDR, WDATA, WCARE, KEY_A, 1'b0, 1'b1, 32);
    search_key("after missed DONE", KEY_A);

    // a cycle with no command
    idle("idle");

    // ADDR and WDATA moved right after CLK fall of a write
    cycle("moved under WCLK", 1'b0, 1'b1, 5'd3, KEY_B, 16'hFFFF, KEY_A, 1'b0, 1'b0, 5);
    search_key("moved under WCLK: word 3", KEY_B);
    check("moved under WCLK: 3 hits, 5 misses", MATCH[3] === 1'b1 && MATCH[5] === 1'b0);

    // reset in mid-stream: between searches, then with each command
    search_key("before reset", KEY_A);
    cycle("reset between searches", 1'b1, 1'b0, ADDR, WDATA, WCARE, KEY_A, 1'b1, 1'b0, 32);
    search_key("after reset", KEY_A);
    cycle("reset with both commands", 1'b1, 1'b1, 5'd2, KEY_A, 16'hFFFF, KEY_A, 1'b1, 1'b0, 32);
    cycle("reset with a write", 1'b0, 1'b1, 5'd2, KEY_A, 16'hFFFF, KEY_A, 1'b1, 1'b0, 32);
    search_key("written under reset, not valid", KEY_A);
    for (row = 0; row < 4; row++) write_word(5'(row), KEY_A ^ 16'(row), 16'hFFFF);
    search_key("after reset and writes", KEY_A);
    check("after reset and writes: word 0 alone", {MATCH_RSV, MATCH} === 17'h00001);
    search_key("after reset and writes, word 3", KEY_A ^ 16'h0003);

    $display("searches = %0d", searches);
    $display("search_delay_ns = %.4f", search_delay);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #100000;
    $fatal(1, "seqbench: watchdog");
  end

endmodule
