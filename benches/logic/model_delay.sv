// ----------------------------------------------------------------------------
// model_delay.sv: timed searches of the real-number macro model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_delay;
  localparam real HOLD = 0.3;    // inputs change after CLK rise, as on transistors
  localparam real EDGE = 0.03;   // half the pins' 60 ps edge

  logic        CLK = 1'b0, RST_N = 1'b0, CMD_SEARCH = 1'b0, CMD_WRITE = 1'b0;
  logic [4:0]  ADDR = '0;
  logic [15:0] WDATA = '0, WCARE = '0, KEY = '0;
  logic [3:0]  TRIM = '0;
  logic [15:0] MATCH;
  logic        MATCH_RSV, ERR;

  tcam16x16_model dut (.*);

  // cycles: one `kind address data care key` line each, kind 0 reset,
  // 1 write, 2 search, 3 idle, 4 refused
  int          kinds [$];
  logic [4:0]  addresses [$];
  logic [15:0] data [$], cares [$], keys [$];

  task automatic read_cycles(input string path);
    int file, kind, address, word, care, key, count;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_delay: cannot open %s", path);
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%d %d %h %h %h", kind, address, word, care, key);
      if (count <= 0) continue;
      if (count != 5 || kind < 0 || kind > 4) $fatal(1, "model_delay: %s: bad line %s", path, line);
      kinds.push_back(kind);
      addresses.push_back(address);
      data.push_back(word);
      cares.push_back(care);
      keys.push_back(key);
    end
    $fclose(file);
    if (kinds.size() == 0) $fatal(1, "model_delay: %s holds no cycle", path);
  endtask

  task automatic set_pins(input int index, input logic with_reset);
    CMD_SEARCH = kinds[index] == 2 || kinds[index] == 4;
    CMD_WRITE  = kinds[index] == 1 || kinds[index] == 4;
    ADDR       = addresses[index];
    WDATA      = data[index];
    WCARE      = cares[index];
    KEY        = keys[index];
    if (with_reset) RST_N = kinds[index] != 0;
  endtask

  initial begin
    string cycles;
    real period, start, rise;
    int code;
    if (!$value$plusargs("cycles=%s", cycles)) $fatal(1, "model_delay: no +cycles=PATH");
    if (!$value$plusargs("period=%f", period)) $fatal(1, "model_delay: no +period=NS");
    if (!$value$plusargs("start=%f", start)) $fatal(1, "model_delay: no +start=NS");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "model_delay: no +code=N");
`ifdef SDF
    $sdf_annotate(`SDF, dut.sequencer);
`endif
    read_cycles(cycles);
    TRIM = code;
    set_pins(0, 1'b1);

    // clock, pins and the decisions of each search
    for (int index = 0; index < kinds.size(); index++) begin
      rise = start + index * period;
      #(rise + EDGE - $realtime);
      CLK = 1'b1;
      #(HOLD - EDGE);
      if (index + 1 < kinds.size()) set_pins(index + 1, 1'b0);
      #(period / 2 - HOLD);
      CLK = 1'b0;
      #(HOLD);
      if (index + 1 < kinds.size()) RST_N = kinds[index + 1] != 0;
      #(period / 2 - HOLD - 0.1);
      $display("outputs %0d %h %b %b", index, MATCH, MATCH_RSV, ERR);
      if (kinds[index] == 2)
        for (int row = 0; row < 18; row++)
          if (dut.core.decided_at[row] > rise)
            $display("decision %0d %0d %.4f", index, row, dut.core.decided_at[row] - rise - EDGE);
    end
    $finish;
  end
endmodule
