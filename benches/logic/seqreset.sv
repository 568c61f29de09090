// ----------------------------------------------------------------------------
// seqreset.sv: unknown outputs after reset from power-up
// ----------------------------------------------------------------------------
// Every register starts unknown and every input at a known level. RST_N is
// low from before a CLK rise to after the CLK fall, for +reset_cycles=N
// cycles (1 unless given; 0 shows what an unreset sequencer gives). Then
// each output bit is checked for X or Z at three points of each of five
// cycles, from the datasheet's valid time after the last reset cycle on.
`timescale 1ns / 1ps

module seqreset;

  // ==========================================================================
  // timing
  // ==========================================================================
  localparam real PERIOD = 5.0;   // CLK rises at 2.5 + 5k ns
  localparam real SETUP  = 1.5;   // pins change this long before CLK rise
  localparam real HOLD   = 0.3;   // RST_N rises this long after CLK fall
  localparam real VALID  = 2.0;   // MATCH and ERR valid after CLK fall

  // ==========================================================================
  // macro
  // ==========================================================================
  logic        CLK = 1'b0, RST_N = 1'b1, CMD_SEARCH = 1'b0, CMD_WRITE = 1'b0;
  logic [4:0]  ADDR = '0;
  logic [15:0] WDATA = 16'h1234, WCARE = 16'hFFFF, KEY = 16'hC3A5;
  logic [3:0]  TRIM = 4'd7;
  logic [15:0] MATCH;
  logic        MATCH_RSV, ERR;

  tcam16x16_model dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  initial begin
`ifdef SDF
    $sdf_annotate(`SDF, dut.sequencer);
`endif
  end

  // ==========================================================================
  // outputs
  // ==========================================================================
  localparam int BITS = 85;
  logic [BITS-1:0] outputs;
  assign outputs = {dut.sen, dut.wclk, dut.sel, dut.wx, dut.wy, dut.keyq, MATCH, MATCH_RSV, ERR};

  function automatic string bit_name(input int index);
    if (index == 0) return "ERR";
    if (index == 1) return "MATCH_RSV";
    if (index < 18) return $sformatf("MATCH[%0d]", index - 2);
    if (index < 34) return $sformatf("KEYQ[%0d]", index - 18);
    if (index < 50) return $sformatf("WY[%0d]", index - 34);
    if (index < 66) return $sformatf("WX[%0d]", index - 50);
    if (index < 83) return $sformatf("SEL[%0d]", index - 66);
    if (index == 83) return "WCLK";
    return "SEN";
  endfunction

  logic [BITS-1:0] unknown = '0;
  int points = 0;

  task automatic look(input string where);
    logic [BITS-1:0] now;
    for (int index = 0; index < BITS; index++)
      now[index] = outputs[index] === 1'bx || outputs[index] === 1'bz;
    points++;
    for (int index = 0; index < BITS; index++)
      if (now[index] && !unknown[index]) $display("unknown %s at %t (%s)", bit_name(index), $realtime, where);
    unknown |= now;
  endtask

  // ==========================================================================
  // sequence
  // ==========================================================================
  initial begin
    int cycles;
    $timeformat(-9, 3, " ns", 0);
    if (!$value$plusargs("reset_cycles=%d", cycles)) cycles = 1;

    // one cycle with no reset, then the reset
    @(negedge CLK);
    #(PERIOD / 2 - SETUP);
    if (cycles > 0) begin
      RST_N = 1'b0;
      repeat (cycles) @(negedge CLK);
      #(HOLD) RST_N = 1'b1;
      #(PERIOD / 2 - SETUP - HOLD);
    end else begin
      @(negedge CLK);
      #(PERIOD / 2 - SETUP);
    end

    // following cycles: idle, search, write word 0, search, idle
    // Each starts at its set-up point, a nanosecond after the last CLK fall.
    for (int step = 0; step < 5; step++) begin
      CMD_SEARCH = step == 1 || step == 3;
      CMD_WRITE  = step == 2;
      #(VALID - (PERIOD / 2 - SETUP)) look($sformatf("cycle %0d, last outputs valid", step));
      @(posedge CLK);
      #0.5 look($sformatf("cycle %0d, evaluation", step));
      #(PERIOD / 2 - 0.6) look($sformatf("cycle %0d, before CLK fall", step));
      @(negedge CLK);
      #(PERIOD / 2 - SETUP);
    end
    #(VALID - (PERIOD / 2 - SETUP)) look("last outputs valid");

    $display("reset_cycles = %0d", cycles);
    $display("check_points = %0d", points);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // watchdog
  initial begin
    #1000;
    $fatal(1, "seqreset: watchdog");
  end

endmodule
