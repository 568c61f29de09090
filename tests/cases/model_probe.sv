// ----------------------------------------------------------------------------
// model_probe.sv: one search of tcam_model, every row printed
// ----------------------------------------------------------------------------
// Row r holds the key with its r lowest bits flipped, every bit cared, so
// it has r mismatches. Plusargs: +trim=CODE, +sen_ns=WIDTH (SEN high time),
// +unwritten=ROW (a row left as it powered up).
`timescale 1ns / 1ps

module model_probe;
  localparam logic [15:0] KEY = 16'h5A3C;
  localparam real SEN_RISE = 20.0;

  logic        SEN = 1'b0, WCLK = 1'b0;
  logic [16:0] SEL = '0;
  logic [15:0] WX = '0, WY = '0, KEYQ = KEY;
  logic [3:0]  TRIM;
  logic [16:0] FLAG;
  logic        DONE;

  tcam_model core (.*);

  initial begin
    int  code, unwritten;
    real sen_ns;
    logic [15:0] data;
    if (!$value$plusargs("trim=%d", code)) code = 7;
    if (!$value$plusargs("sen_ns=%f", sen_ns)) sen_ns = 4.0;
    if (!$value$plusargs("unwritten=%d", unwritten)) unwritten = -1;
    TRIM = 4'(code);

    // writes
    for (int row = 0; row < 17; row++) begin
      #0.5;
      if (row == unwritten) continue;
      data = KEY ^ 16'((17'h1 << row) - 17'h1);
      SEL = 17'h1 << row;
      WX = data;
      WY = ~data;
      #0.2 WCLK = 1'b1;
      #0.2 WCLK = 1'b0;
    end
    SEL = '0;

    // search
    #(SEN_RISE - $realtime);
    SEN = 1'b1;
    #(sen_ns) SEN = 1'b0;
    #20;

    $display("trim = %0d", code);
    $display("sen_rise = %.6f", SEN_RISE);
    $display("se_at = %.6f", core.se_at);
    for (int row = 0; row < 18; row++)
      $display("row %0d flag %b decided_at %.6f line %.9f", row,
               row < 17 ? FLAG[row] : DONE, core.decided_at[row], core.line_at_se[row]);
    $finish;
  end
endmodule
