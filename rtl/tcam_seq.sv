// ----------------------------------------------------------------------------
// tcam_seq.sv: search and write sequencer of tcam16x16
// ----------------------------------------------------------------------------
// CLK high evaluates, CLK low precharges. Commands, RST_N, ADDR, WDATA, WCARE
// and KEY are set up 3.5 ns before CLK rise (200 MHz) and held 0.3 ns after.
// Kit clock-path cells are instantiated by name so that synthesis keeps them.

module tcam_seq (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CMD_SEARCH,
  input  logic        CMD_WRITE,
  input  logic [4:0]  ADDR,
  input  logic [15:0] WDATA,
  input  logic [15:0] WCARE,
  input  logic [15:0] KEY,
  input  logic [16:0] FLAG,
  input  logic        DONE,
  output logic        SEN,
  output logic        WCLK,
  output logic [16:0] SEL,
  output logic [15:0] WX,
  output logic [15:0] WY,
  output logic [15:0] KEYQ,
  output logic [15:0] MATCH,
  output logic        MATCH_RSV,
  output logic        ERR
);

  // command decode from the pins
  logic address_ok, search_ok, write_ok, refused, load_ok, load_block;
  assign address_ok = ADDR <= 5'd16;
  assign search_ok  = CMD_SEARCH & ~CMD_WRITE;
  assign write_ok   = CMD_WRITE & ~CMD_SEARCH & address_ok;
  assign refused    = (CMD_SEARCH & CMD_WRITE) | (CMD_WRITE & ~address_ok);
  assign load_ok    = write_ok | ~RST_N;
  assign load_block = ~load_ok;

  // search clock gate and SEN buffer
  logic search_gclk;
  sg13g2_lgcp_1 search_gate   (.GCLK(search_gclk), .CLK(CLK), .GATE(search_ok));
  sg13g2_buf_8  search_buffer (.X(SEN), .A(search_gclk));

  // write clock gate and WCLK buffer
  logic write_gclk;
  sg13g2_lgcp_1 write_gate   (.GCLK(write_gclk), .CLK(CLK), .GATE(write_ok));
  sg13g2_buf_8  write_buffer (.X(WCLK), .A(write_gclk));

  // inverted clock for key latches, flag capture and valid bits
  logic clock_n;
  sg13g2_inv_4 clock_inverter (.Y(clock_n), .A(CLK));

  // key latches
  // Transparent while CLK is low: the search lines settle during precharge.
  always_latch begin
    if (clock_n) KEYQ <= KEY;
  end

  // write latch enable
  // The address and data latches open only while CLK is low AND the buffered
  // WCLK net is low. After CLK falls, WCLK (and so a word line) stays high for
  // the clock gate and buffer delay; were the latches opened by CLK alone, a
  // new ADDR or WDATA set up right after CLK fall would reach SEL, WX and WY
  // while the old word line is still high (row 5 rising while WCLK is high
  // would corrupt word 5, or row 3 would take the new data). They open only on
  // a write or reset cycle (load_ok), so they are clock-gated otherwise.
  logic load_open;
  sg13g2_nor3_2 load_enable (.Y(load_open), .A(CLK), .B(WCLK), .C(load_block));

  // address and data latches
  logic [4:0] address_q;
  always_latch begin
    if (load_open) begin
      address_q <= ADDR;
      WX        <= WCARE & WDATA;
      WY        <= WCARE & ~WDATA;
    end
  end

  // row decode
  always_comb begin
    for (int row = 0; row < 17; row++) SEL[row] = (address_q == 5'(row));
  end

  // command of this cycle
  // Reset masks the search and the refusal here, so that no flop carries
  // it to CLK fall.
  logic searching, refusing, writing, resetting;
  always_ff @(posedge CLK) begin
    searching <= search_ok & RST_N;
    refusing  <= refused & RST_N;
    writing   <= write_ok;
    resetting <= ~RST_N;
  end

  // valid bits
  // Updated at CLK fall, with the flags, so that MATCH gated by them after
  // the flops holds for a whole cycle. They change only in write and reset
  // cycles, so a kit gate on the inverted clock pulses them in those alone.
  logic        valid_load, valid_clock;
  logic [16:0] valid;
  assign valid_load = writing | resetting;
  sg13g2_lgcp_1 valid_gate (.GCLK(valid_clock), .CLK(clock_n), .GATE(valid_load));
  always_ff @(posedge valid_clock) begin
    if (resetting) valid <= '0;
    else           valid <= valid | SEL;
  end

  // flag capture just after CLK fall
  // FLAG and DONE reach their flops with no gate in between. The channels'
  // SR latches hold them until the next search's clear, so the flops are
  // clocked a delay cell and a buffer after CLK fall (0.21 ns at ff 1.32 V
  // -40 C, 0.47 ns at ss 1.08 V 85 C on transistors), more than their setup
  // at every corner: a decision that lands by CLK fall is captured. The
  // command flops and valid bits gate them after.
  logic capture_delayed, capture_clock;
  sg13g2_dlygate4sd1_1 capture_delay  (.X(capture_delayed), .A(clock_n));
  sg13g2_buf_4         capture_buffer (.X(capture_clock), .A(capture_delayed));
  logic [16:0] flag_q;
  logic        done_q, searched_q, refused_q;
  always_ff @(posedge capture_clock) begin
    flag_q     <= FLAG;
    done_q     <= DONE;
    searched_q <= searching;
    refused_q  <= refusing;
  end

  // The gate that forms found cannot drive seventeen MATCH gates: at ss
  // 1.08 V 85 C on transistors MATCH rose 1.8 ns after CLK fall. A kit
  // buffer drives them.
  logic found, found_buffered;
  assign found = searched_q & done_q;
  sg13g2_buf_8 found_buffer (.X(found_buffered), .A(found));
  assign MATCH     = flag_q[15:0] & valid[15:0] & {16{found_buffered}};
  assign MATCH_RSV = flag_q[16] & valid[16] & found_buffered;
  assign ERR       = refused_q | (searched_q & ~done_q);

endmodule
