// ----------------------------------------------------------------------------
// tcam_seq_tb.sv: self-checking bench of tcam_seq with a core stand-in
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// core stand-in
// A 17 x 16 ternary store written while WCLK and SEL are high, like a 6T
// cell under its word line, and a search that clears FLAG and DONE at SEN
// rise and answers after the sense delay.
module tcam_core_standin #(
  parameter real SENSE_DELAY = 1.2
) (
  input  logic        SEN,
  input  logic        WCLK,
  input  logic [16:0] SEL,
  input  logic [15:0] WX,
  input  logic [15:0] WY,
  input  logic [15:0] KEYQ,
  input  logic        suppress_done,
  output logic [16:0] FLAG,
  output logic        DONE
);
  logic [15:0] x [17];
  logic [15:0] y [17];
  int          disturbed;  // SEL, WX or WY moved under a high word line

  // store, all don't-care at power-up
  initial begin
    for (int row = 0; row < 17; row++) begin
      x[row] = '0;
      y[row] = '0;
    end
    disturbed = 0;
    FLAG = '0;
    DONE = 1'b0;
  end

  // word lines
  for (genvar row = 0; row < 17; row++) begin : g_row
    always @(WCLK, SEL[row], WX, WY) begin
      if (WCLK === 1'b1 && SEL[row] === 1'b1) begin
        x[row] = WX;
        y[row] = WY;
      end
    end
  end

  // hazard monitor
  always @(SEL, WX, WY) begin
    if (WCLK !== 1'b0) disturbed++;
  end

  // compare
  function automatic logic word_matches(input int row, input logic [15:0] key);
    // ML pulled down by (SL and Y) or (SLB and X)
    return ((key & y[row]) | (~key & x[row])) == '0;
  endfunction

  // search
  always @(posedge SEN) begin
    FLAG = '0;
    DONE = 1'b0;
    #(SENSE_DELAY);
    if (SEN) begin
      for (int row = 0; row < 17; row++) FLAG[row] = word_matches(row, KEYQ);
      DONE = ~suppress_done;
    end
  end
endmodule

module tcam_seq_tb;
  localparam real PERIOD = 5.0;  // 200 MHz
  localparam real SETUP  = 1.5;  // inputs before CLK rise
  localparam real READ   = 0.6;  // outputs read after CLK fall
  localparam real TO_NEXT = PERIOD / 2 - SETUP - READ;

  // pins
  logic        CLK = 1'b0, RST_N = 1'b0, CMD_SEARCH = 1'b0, CMD_WRITE = 1'b0;
  logic [4:0]  ADDR = '0;
  logic [15:0] WDATA = '0, WCARE = '0, KEY = '0;
  logic [16:0] FLAG;
  logic        DONE, SEN, WCLK;
  logic [16:0] SEL;
  logic [15:0] WX, WY, KEYQ, MATCH;
  logic        MATCH_RSV, ERR;
  logic        suppress_done = 1'b0;

  tcam_seq dut (.*);
  tcam_core_standin core (.*);

  // clock: rise at 2.5 + 5k ns, fall at 5k ns
  always #(PERIOD / 2) CLK = ~CLK;

  // clock-path delays
  initial begin
`ifdef SDF
    $sdf_annotate(`SDF, dut);
`endif
  end

  // reference model
  logic [15:0] model_x [17];
  logic [15:0] model_y [17];
  logic [16:0] model_valid = '0;
  int passed = 0, failed = 0;

  // pulse counters
  // The valid bits' gated clock must pulse in write and reset cycles only.
  int sen_pulses = 0, wclk_pulses = 0, valid_pulses = 0;
  always @(posedge SEN) sen_pulses++;
  always @(posedge WCLK) wclk_pulses++;
  always @(posedge dut.valid_clock) valid_pulses++;

  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %t: %s", $realtime, name);
    end
  endtask

  function automatic logic [16:0] expected_flags(input logic [15:0] key);
    logic [16:0] flags;
    for (int row = 0; row < 17; row++)
      flags[row] = model_valid[row] && (((key & model_y[row]) | (~key & model_x[row])) == '0);
    return flags;
  endfunction

  // one cycle: pins set up in the low phase, results read after CLK fall
  task automatic cycle(input logic search, input logic write, input logic [4:0] address,
                       input logic [15:0] data, input logic [15:0] care, input logic [15:0] key);
    CMD_SEARCH = search;
    CMD_WRITE  = write;
    ADDR       = address;
    WDATA      = data;
    WCARE      = care;
    KEY        = key;
    @(negedge CLK);
    #(READ);
  endtask

  task automatic write_word(input logic [4:0] address, input logic [15:0] data,
                            input logic [15:0] care);
    int pulses_before, valid_before;
    pulses_before = wclk_pulses;
    valid_before = valid_pulses;
    cycle(1'b0, 1'b1, address, data, care, KEY);
    check($sformatf("write %0d: one WCLK pulse", address), wclk_pulses == pulses_before + 1);
    check($sformatf("write %0d: one valid clock", address), valid_pulses == valid_before + 1);
    check($sformatf("write %0d: no ERR", address), ERR === 1'b0);
    check($sformatf("write %0d: MATCH 0", address), {MATCH_RSV, MATCH} === '0);
    model_x[address] = care & data;
    model_y[address] = care & ~data;
    model_valid[address] = 1'b1;
    #(TO_NEXT);
  endtask

  task automatic search_key(input string name, input logic [15:0] key);
    int pulses_before, valid_before;
    logic [16:0] expected;
    pulses_before = sen_pulses;
    valid_before = valid_pulses;
    expected = expected_flags(key);
    cycle(1'b1, 1'b0, ADDR, WDATA, WCARE, key);
    check({name, ": one SEN pulse"}, sen_pulses == pulses_before + 1);
    check({name, ": valid bits not clocked"}, valid_pulses == valid_before);
    check({name, ": MATCH"}, {MATCH_RSV, MATCH} === expected);
    check({name, ": no ERR"}, ERR === 1'b0);
    if ({MATCH_RSV, MATCH} !== expected)
      $display("     MATCH %h expected %h", {MATCH_RSV, MATCH}, expected);
    #(TO_NEXT);
  endtask

  task automatic check_store(input string name);
    for (int row = 0; row < 17; row++)
      if (model_valid[row])
        check($sformatf("%s: row %0d holds its word", name, row),
              core.x[row] === model_x[row] && core.y[row] === model_y[row]);
  endtask

  function automatic logic no_unknown;
    return ^{SEN, WCLK, SEL, WX, WY, KEYQ, MATCH, MATCH_RSV, ERR} !== 1'bx;
  endfunction

  // words: row i stores key_a with its own don't-care bits
  localparam logic [15:0] KEY_A = 16'hC3A5;
  localparam logic [15:0] KEY_B = 16'h5A3C;
  function automatic logic [15:0] care_of(input int row);
    return ~(16'h0001 << row) & ~(16'h0100 >> (row % 9));
  endfunction

  initial begin
    int before_sen, before_wclk, before_valid, disturbed;
    logic [15:0] old_x [17];
    logic [15:0] old_y [17];
    $timeformat(-9, 2, " ns", 0);
    for (int row = 0; row < 17; row++) begin
      model_x[row] = '0;
      model_y[row] = '0;
    end

    // reset: known outputs after the first edges
    #(PERIOD / 2 - SETUP);
    cycle(1'b0, 1'b0, 5'd0, '0, '0, '0);
    check("reset: no X on any output after one cycle", no_unknown());
    check("reset: MATCH 0 and no ERR", {MATCH_RSV, MATCH, ERR} === '0);
    #(TO_NEXT);
    cycle(1'b1, 1'b0, 5'd0, '0, '0, '0);
    check("reset: search gives MATCH 0, no ERR", {MATCH_RSV, MATCH, ERR} === '0);
    check("reset: no X after a search", no_unknown());
    #(TO_NEXT);
    RST_N = 1'b1;

    // unwritten words are don't-care in the core: valid bits must mask them
    search_key("after reset, nothing written", KEY_A);

    // reset then writes
    for (int row = 0; row < 17; row++) write_word(5'(row), KEY_A, care_of(row));
    check_store("writes");
    check("writes: WX, WY known", no_unknown());

    // search all-match
    search_key("all-match", KEY_A);
    check("all-match: every flag", {MATCH_RSV, MATCH} === 17'h1ffff);

    // single-bit misses
    for (int bit_index = 0; bit_index < 16; bit_index += 5)
      search_key($sformatf("miss on bit %0d", bit_index), KEY_A ^ (16'h1 << bit_index));

    // flags flip on consecutive searches
    search_key("other key", KEY_B);
    search_key("all-match again", KEY_A);

    // rewrite a matching word so it no longer matches
    write_word(5'd7, KEY_A ^ 16'h0400, 16'hffff);
    search_key("rewrite of word 7", KEY_A);
    check("rewrite of word 7: flag 7 low", MATCH[7] === 1'b0 && MATCH[6] === 1'b1);
    write_word(5'd16, KEY_B, 16'hffff);
    search_key("rewrite of word 16", KEY_A);
    check("rewrite of word 16: MATCH_RSV low", MATCH_RSV === 1'b0);

    // refused commands: both high, and writes above row 16
    for (int row = 0; row < 17; row++) begin
      old_x[row] = core.x[row];
      old_y[row] = core.y[row];
    end
    before_sen = sen_pulses;
    before_wclk = wclk_pulses;
    before_valid = valid_pulses;
    cycle(1'b1, 1'b1, 5'd2, ~KEY_A, 16'hffff, KEY_A);
    check("both commands: ERR", ERR === 1'b1);
    check("both commands: MATCH 0", {MATCH_RSV, MATCH} === '0);
    #(TO_NEXT);
    for (int address = 17; address < 32; address++) begin
      cycle(1'b0, 1'b1, 5'(address), ~KEY_A, 16'hffff, KEY_A);
      check($sformatf("write to %0d: ERR", address), ERR === 1'b1);
      #(TO_NEXT);
    end
    check("refused: no SEN, no WCLK", sen_pulses == before_sen && wclk_pulses == before_wclk);
    check("refused: valid bits not clocked", valid_pulses == before_valid);
    for (int row = 0; row < 17; row++)
      check($sformatf("refused: row %0d untouched", row),
            core.x[row] === old_x[row] && core.y[row] === old_y[row]);
    search_key("after refused commands", KEY_A);

    // missed deadline
    suppress_done = 1'b1;
    cycle(1'b1, 1'b0, ADDR, WDATA, WCARE, KEY_A);
    check("no DONE: ERR", ERR === 1'b1);
    check("no DONE: MATCH 0", {MATCH_RSV, MATCH} === '0);
    #(TO_NEXT);
    suppress_done = 1'b0;
    search_key("after missed deadline", KEY_A);

    // a cycle with no search
    before_valid = valid_pulses;
    cycle(1'b0, 1'b0, ADDR, WDATA, WCARE, KEY_B);
    check("no search: MATCH 0", {MATCH_RSV, MATCH} === '0);
    check("no search: no ERR", ERR === 1'b0);
    check("no search: valid bits not clocked", valid_pulses == before_valid);
    #(TO_NEXT);

    // ADDR and WDATA changed right after CLK fall of a write cycle
    disturbed = core.disturbed;
    CMD_SEARCH = 1'b0;
    CMD_WRITE  = 1'b1;
    ADDR       = 5'd3;
    WDATA      = KEY_B;
    WCARE      = 16'hffff;
    @(negedge CLK);
    #0.05;
    ADDR  = 5'd5;
    WDATA = ~KEY_B;
    check("hold: WCLK still high after CLK fall", WCLK === 1'b1);
    model_x[3] = KEY_B;
    model_y[3] = ~KEY_B;
    #(PERIOD / 2 - SETUP - 0.05);
    CMD_WRITE = 1'b0;
    check("hold: SEL and data still under WCLK", core.disturbed == disturbed);
    check_store("hold");
    search_key("hold: search word 3", KEY_B);
    check("hold: flag 3 high, flag 5 low", MATCH[3] === 1'b1 && MATCH[5] === 1'b0);

    // reset clears the valid bits
    before_valid = valid_pulses;
    RST_N = 1'b0;
    cycle(1'b0, 1'b0, ADDR, WDATA, WCARE, KEY_A);
    check("second reset: one valid clock", valid_pulses == before_valid + 1);
    #(TO_NEXT);
    RST_N = 1'b1;
    model_valid = '0;
    search_key("after second reset", KEY_A);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tcam_seq_tb failed");
    $finish;
  end

  // watchdog
  initial begin
    #5000;
    $fatal(1, "tcam_seq_tb: watchdog");
  end
endmodule
