// ----------------------------------------------------------------------------
// tcam16x16_model.sv: macro logic pins on the real-number core
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tcam16x16_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CMD_SEARCH,
  input  logic        CMD_WRITE,
  input  logic [4:0]  ADDR,
  input  logic [15:0] WDATA,
  input  logic [15:0] WCARE,
  input  logic [15:0] KEY,
  input  logic [3:0]  TRIM,
  output logic [15:0] MATCH,
  output logic        MATCH_RSV,
  output logic        ERR
);

  // sequencer to core
  wire [16:0] flag;
  wire        done;
  wire        sen, wclk;
  wire [16:0] sel;
  wire [15:0] wx, wy, keyq;

  // sequencer
  tcam_seq sequencer (
    .CLK        (CLK),
    .RST_N      (RST_N),
    .CMD_SEARCH (CMD_SEARCH),
    .CMD_WRITE  (CMD_WRITE),
    .ADDR       (ADDR),
    .WDATA      (WDATA),
    .WCARE      (WCARE),
    .KEY        (KEY),
    .FLAG       (flag),
    .DONE       (done),
    .SEN        (sen),
    .WCLK       (wclk),
    .SEL        (sel),
    .WX         (wx),
    .WY         (wy),
    .KEYQ       (keyq),
    .MATCH      (MATCH),
    .MATCH_RSV  (MATCH_RSV),
    .ERR        (ERR)
  );

  // array, channels and SE generator; DONE is the replica's flag
  tcam_model core (
    .SEN  (sen),
    .WCLK (wclk),
    .SEL  (sel),
    .WX   (wx),
    .WY   (wy),
    .KEYQ (keyq),
    .TRIM (TRIM),
    .FLAG (flag),
    .DONE (done)
  );

endmodule
