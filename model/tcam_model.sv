// ----------------------------------------------------------------------------
// tcam_model.sv: real-number model of the array and channels
// ----------------------------------------------------------------------------
// Parameters are read at time 0 from the file named by +model_params=PATH,
// one `name value` pair a line in SI units, '#' starting a comment.
`timescale 1ns / 1ps

module tcam_model (
  input  logic        SEN,
  input  logic        WCLK,
  input  logic [16:0] SEL,
  input  logic [15:0] WX,
  input  logic [15:0] WY,
  input  logic [15:0] KEYQ,
  input  logic [3:0]  TRIM,
  output logic [16:0] FLAG,
  output logic        DONE
);

  localparam int WORDS   = 17;
  localparam int REPLICA = 17;
  localparam int ROWS    = 18;
  localparam int CODES   = 16;

  // ==========================================================================
  // parameters
  // ==========================================================================
  real vdd, vref, c_ml, c_rml, r_stack, v_top;
  real t_release, t_clear, v_fire, t_detect;
  real t_latch, tau_latch, v_latch, v_offset;
  real i_code [CODES];

  localparam int PARAMETERS = 30;
  string names [PARAMETERS];
  real   values [PARAMETERS];
  bit    given [PARAMETERS];

  function automatic int parameter_index(input string name);
    for (int index = 0; index < PARAMETERS; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  function automatic string without_comment(input string line);
    for (int position = 0; position < line.len(); position++) begin
      if (line[position] == "#") begin
        if (position == 0) return "";
        return line.substr(0, position - 1);
      end
    end
    return line;
  endfunction

  task automatic read_parameters;
    string path, line, name, extra;
    int    file, count, index, number;
    real   value;

    // names
    names[0] = "vdd";
    names[1] = "vref";
    for (int code = 0; code < CODES; code++) names[2 + code] = $sformatf("i_code_%0d", code);
    names[18] = "c_ml";
    names[19] = "c_rml";
    names[20] = "r_stack";
    names[21] = "v_top";
    names[22] = "t_release";
    names[23] = "t_clear";
    names[24] = "v_fire";
    names[25] = "t_detect";
    names[26] = "t_latch";
    names[27] = "tau_latch";
    names[28] = "v_latch";
    names[29] = "v_offset";

    // file
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "tcam_model: no +model_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tcam_model: cannot open %s", path);

    // lines
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      line = without_comment(line);
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2 || value != value)
        $fatal(1, "tcam_model: %s line %0d: not `name value`: %s", path, number, line);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "tcam_model: %s line %0d: unknown name %s", path, number, name);
      if (given[index]) $fatal(1, "tcam_model: %s line %0d: %s given twice", path, number, name);
      values[index] = value;
      given[index]  = 1'b1;
    end
    $fclose(file);
    for (index = 0; index < PARAMETERS; index++)
      if (!given[index]) $fatal(1, "tcam_model: %s: no %s", path, names[index]);

    // named values
    vdd  = values[0];
    vref = values[1];
    for (int code = 0; code < CODES; code++) i_code[code] = values[2 + code];
    c_ml      = values[18];
    c_rml     = values[19];
    r_stack   = values[20];
    v_top     = values[21];
    t_release = values[22];
    t_clear   = values[23];
    v_fire    = values[24];
    t_detect  = values[25];
    t_latch   = values[26];
    tau_latch = values[27];
    v_latch   = values[28];
    v_offset  = values[29];

    // ranges
    // Currents, capacitances and the stack resistance divide the equations.
    for (int code = 0; code < CODES; code++)
      if (!(i_code[code] > 0.0)) $fatal(1, "tcam_model: %s: i_code_%0d must be above 0", path, code);
    if (!(c_ml > 0.0 && c_rml > 0.0 && r_stack > 0.0 && v_latch > 0.0))
      $fatal(1, "tcam_model: %s: c_ml, c_rml, r_stack and v_latch must be above 0", path);
    // t_release may be slightly negative: at ff the lines' ramps, drawn
    // back to 0 V, start just ahead of SEN's midpoint.
    if (t_clear < 0.0 || t_detect < 0.0 || t_latch < 0.0 || tau_latch < 0.0)
      $fatal(1, "tcam_model: %s: times must not be negative", path);
    if (t_release + replica_crossing(i_code[CODES - 1]) <= 0.0)
      $fatal(1, "tcam_model: %s: t_release puts the replica's crossing before SEN", path);
  endtask

  // ==========================================================================
  // equations
  // ==========================================================================
  localparam real NS = 1e9;
  // An overdrive of exactly zero would never decide; it is taken at 1 nV.
  localparam real BALANCED = 1e-9;

  // source current of the trim code
  function automatic real source_current(input logic [3:0] code);
    return i_code[code];
  endfunction

  // mismatches: cells pulling the line down, (KEYQ & y) | (~KEYQ & x)
  // An unknown key or store bit gives -1.
  function automatic int mismatches(input logic [15:0] key, input logic [15:0] x_bits,
                                    input logic [15:0] y_bits);
    logic [15:0] pulling;
    pulling = (key & y_bits) | (~key & x_bits);
    if (^pulling === 1'bx) return -1;
    return $countones(pulling);
  endfunction

  // matched line: ramps at I / C, up to v_top
  function automatic real matched_line(input real current, input real capacitance, input real elapsed);
    real ramp;
    ramp = current * elapsed / capacitance;
    return ramp < v_top ? ramp : v_top;
  endfunction

  // line with n mismatches: settles at I R_stack / n, time constant R_stack C / n
  function automatic real mismatched_line(input real current, input int n, input real elapsed);
    real resistance, settled;
    resistance = r_stack / n;
    settled = current * resistance * (1.0 - $exp(-elapsed / (resistance * c_ml)));
    return settled < v_top ? settled : v_top;
  endfunction

  // replica crossing: C_RML (VREF + v_fire) / I after the source turns on
  function automatic real replica_crossing(input real current);
    return c_rml * (vref + v_fire) / current;
  endfunction

  // latch delay: t_latch + tau_latch ln(max(1, v_latch / |overdrive|))
  function automatic real latch_delay(input real overdrive);
    real magnitude;
    magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    if (magnitude < BALANCED) magnitude = BALANCED;
    return magnitude < v_latch ? t_latch + tau_latch * $ln(v_latch / magnitude) : t_latch;
  endfunction

  // ==========================================================================
  // store
  // ==========================================================================
  // 6T cells power up at random, so an unwritten word is unknown. The
  // replica word is tied all don't-care.
  logic [15:0] x [ROWS];
  logic [15:0] y [ROWS];

  initial begin
    for (int row = 0; row < WORDS; row++) begin
      x[row] = 'x;
      y[row] = 'x;
    end
    x[REPLICA] = '0;
    y[REPLICA] = '0;
  end

  // word lines: x = care & data, y = care & ~data, from WX and WY
  // A word line that may be high (X) leaves its word unknown.
  for (genvar row = 0; row < WORDS; row++) begin : word_line
    always @(WCLK, SEL[row], WX, WY) begin
      if (WCLK === 1'b1 && SEL[row] === 1'b1) begin
        x[row] = WX;
        y[row] = WY;
      end else if (WCLK !== 1'b0 && SEL[row] !== 1'b0) begin
        x[row] = 'x;
        y[row] = 'x;
      end
    end
  end

  // ==========================================================================
  // search
  // ==========================================================================
  // decision times in ns, read by benches
  real se_at;
  real decided_at [ROWS];
  real line_at_se [ROWS];
  bit  known [ROWS];
  event sense_enable;

  logic [ROWS-1:0] latched;
  assign FLAG = latched[WORDS-1:0];
  assign DONE = latched[REPLICA];

  int   search;        // counts SEN rises: a later search drops an earlier one's events
  logic sen_before;

  initial begin
    read_parameters();
    latched = 'x;
    se_at = 0.0;
    for (int row = 0; row < ROWS; row++) begin
      decided_at[row] = 0.0;
      line_at_se[row] = 0.0;
    end
    search = 0;
    sen_before = SEN;
  end

  // flags cleared t_clear after SEN rise
  task automatic clear(input int id);
    #(t_clear * NS);
    if (id == search) latched = '0;
  endtask

  // sense enable: the replica line passes VREF + v_fire, then t_detect
  task automatic sense(input int id, input logic [3:0] code);
    real current, crossing, elapsed, line;
    int  n;
    if (^code === 1'bx) begin
      #(t_clear * NS);
      if (id == search) latched = 'x;
      return;
    end
    current = source_current(code);

    // A replica that cannot reach its level, or reaches it after SEN falls,
    // fires no SE: DONE stays 0 from the clear.
    if (vref + v_fire >= v_top) return;
    crossing = replica_crossing(current);
    #((t_release + crossing) * NS);
    if (id != search || SEN !== 1'b1) return;
    #(t_detect * NS);
    if (id != search) return;
    se_at = $realtime;
    elapsed = crossing + t_detect;

    // lines at SE; the sources stop here and the latches decide
    for (int row = 0; row < ROWS; row++) begin
      n = mismatches(KEYQ, x[row], y[row]);
      if (n == 0)
        line = matched_line(current, row == REPLICA ? c_rml : c_ml, elapsed);
      else if (n > 0)
        line = mismatched_line(current, n, elapsed);
      line_at_se[row] = n < 0 ? 0.0 : line;
      known[row] = n >= 0;
    end
    -> sense_enable;
  endtask

  // latches: each row against VREF + v_offset, deciding after its delay
  for (genvar row = 0; row < ROWS; row++) begin : latch
    always @(sense_enable) begin
      int  id;
      real overdrive;
      id = search;
      overdrive = line_at_se[row] - (vref + v_offset);
      #((known[row] ? latch_delay(overdrive) : t_latch) * NS);
      if (id == search) begin
        latched[row] = known[row] ? overdrive > 0.0 : 1'bx;
        decided_at[row] = $realtime;
      end
    end
  end

  // precharge while SEN is low, release at SEN rise
  // An unknown SEN leaves every latch unknown.
  always @(SEN) begin
    if (SEN === 1'b1 && sen_before === 1'b0) begin
      search++;
      fork
        clear(search);
        sense(search, TRIM);
      join_none
    end else if (SEN !== 1'b0) begin
      search++;
      latched = 'x;
    end
    sen_before = SEN;
  end

endmodule
