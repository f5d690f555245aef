// ============================================================================
// cdc_model.sv  real-number model of the CDC analog blocks
// ============================================================================

`timescale 1ns / 1ps

module cdc_model (
    input  logic ph1,
    input  logic ph2,
    input  logic rst,
    input  logic lclk,
    input  logic xa,
    input  logic bs,
    input  logic th,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    input  logic trim3,
    input  logic trim4,
    output logic b
);

  localparam real PI = 3.14159265358979;

  // --------------------------------------------------------------------------
  // Block parameters
  // --------------------------------------------------------------------------

  localparam int PARAMETER_COUNT = 20;

  // The DAC values are the charge that a control moves on one side's tops,
  // over VDD, so a miswired cell may read zero or negative.
  real vdd;           // V
  real c0_high;       // F, C0 with th high, search cell in
  real c0_low;        // F, C0 with th low
  real cfb;           // F, half the feedback plate
  real cbit0;         // F, trim bit 0
  real cbit1;         // F, trim bit 1
  real cbit2;         // F, trim bit 2
  real cbit3;         // F, trim bit 3
  real cbit4;         // F, trim bit 4
  real cp;            // F, grounded capacitance of one electrode node
  real cint;          // F, Cint_a and Cint_b each
  real k2;            // int2 gain, C2s / C2i
  real a1;            // feedforward weight of int1
  real a2;            // feedforward weight of int2
  real gain1;         // int1 DC gain, linear
  real settle1;       // fraction of a sample's charge unsettled at the end of phase 2
  real q_offset;      // V, quantizer offset at its summed input
  real noise_q;       // C rms per sample, int1 input, .noise
  real ktc_q;         // C rms per sample, kT/C estimate
  real ota_offset;    // V, OTA1 input offset, differential

  bit [PARAMETER_COUNT-1:0] seen;

  // Icarus mishandles a case on a string, so the names are compared in turn.
  task automatic set_parameter(input string name, input real value, input int line_number);
    int index;
    index = -1;
    if (name == "vdd")        begin index = 0;  vdd        = value; end
    if (name == "c0_high")    begin index = 1;  c0_high    = value; end
    if (name == "c0_low")     begin index = 2;  c0_low     = value; end
    if (name == "cfb")        begin index = 3;  cfb        = value; end
    if (name == "cbit0")      begin index = 4;  cbit0      = value; end
    if (name == "cbit1")      begin index = 5;  cbit1      = value; end
    if (name == "cbit2")      begin index = 6;  cbit2      = value; end
    if (name == "cbit3")      begin index = 7;  cbit3      = value; end
    if (name == "cbit4")      begin index = 8;  cbit4      = value; end
    if (name == "cp")         begin index = 9;  cp         = value; end
    if (name == "cint")       begin index = 10; cint       = value; end
    if (name == "k2")         begin index = 11; k2         = value; end
    if (name == "a1")         begin index = 12; a1         = value; end
    if (name == "a2")         begin index = 13; a2         = value; end
    if (name == "gain1")      begin index = 14; gain1      = value; end
    if (name == "settle1")    begin index = 15; settle1    = value; end
    if (name == "q_offset")   begin index = 16; q_offset   = value; end
    if (name == "noise_q")    begin index = 17; noise_q    = value; end
    if (name == "ktc_q")      begin index = 18; ktc_q      = value; end
    if (name == "ota_offset") begin index = 19; ota_offset = value; end
    if (index < 0) $fatal(1, "cdc_model: line %0d names no parameter (%s)", line_number, name);
    if (seen[index]) $fatal(1, "cdc_model: parameter %s is given twice", name);
    seen[index] = 1'b1;
  endtask

  task automatic read_parameters(input string file);
    int    fd;
    int    count;
    int    line_number;
    string line;
    string name;
    string extra;
    real   value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "cdc_model: cannot read the parameter file %s", file);

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      name  = "";
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "cdc_model: line %0d of %s is not 'name value': %s", line_number, file, line);
      set_parameter(name, value, line_number);
    end
    $fclose(fd);

    if (seen != '1) $fatal(1, "cdc_model: %s lacks %0d of the %0d parameters (mask %b)",
                           file, PARAMETER_COUNT - $countones(seen), PARAMETER_COUNT, seen);

    // values that would make the equations meaningless
    if (vdd <= 0 || cfb <= 0 || cp < 0 || cint <= 0 || k2 <= 0 || a1 <= 0 || a2 <= 0 ||
        gain1 <= 1 || settle1 < 0 || settle1 >= 1 || noise_q < 0 || ktc_q < 0)
      $fatal(1, "cdc_model: a parameter in %s is out of its range", file);
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  real cs1;           // F, electrode E1 to target
  real cs2;           // F, electrode E2 to target
  real cip;           // F, interferer to target
  real vi;            // V, interferer amplitude
  real fi;            // Hz
  real phase;         // rad
  int  noise_on;
  int  seed;

  task automatic require_real(input string key, output real value);
    string format;
    format = {key, "=%f"};
    if (!$value$plusargs(format, value)) $fatal(1, "cdc_model: +%s= is missing", key);
  endtask

  task automatic require_int(input string key, output int value);
    string format;
    format = {key, "=%d"};
    if (!$value$plusargs(format, value)) $fatal(1, "cdc_model: +%s= is missing", key);
  endtask

  string parameter_file;

  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "cdc_model: +params= is missing");
    read_parameters(parameter_file);

    require_real("cs1", cs1);
    require_real("cs2", cs2);
    require_real("cip", cip);
    require_real("vi", vi);
    require_real("fi", fi);
    require_real("phase", phase);
    require_int("noise", noise_on);
    require_int("seed", seed);
    if (cs1 <= 0 || cs2 <= 0 || cip < 0) $fatal(1, "cdc_model: an electrode or coupling capacitance is not positive");
  end

  // --------------------------------------------------------------------------
  // Sensor and capacitor network
  // --------------------------------------------------------------------------

  wire [4:0] code = {trim4, trim3, trim2, trim1, trim0};

  function automatic real interferer(input real time_ns);
    interferer = vi * $sin(2.0 * PI * fi * time_ns * 1.0e-9 + phase);
  endfunction

  // Cx' = Cs1 Cs2 / (Cs1 + Cs2) + Cp/2
  function automatic real cx_input();
    cx_input = cs1 * cs2 / (cs1 + cs2) + cp / 2.0;
  endfunction

  // C0 holds the search cell while th is high
  function automatic real c0();
    c0 = th ? c0_high : c0_low;
  endfunction

  // trim bits that are set
  function automatic real switched();
    switched = (code[0] ? cbit0 : 0.0) + (code[1] ? cbit1 : 0.0) + (code[2] ? cbit2 : 0.0) +
               (code[3] ? cbit3 : 0.0) + (code[4] ? cbit4 : 0.0);
  endfunction

  // Ct = C0 + Cfb + n Cu, with n Cu as the set bits deliver it
  function automatic real ct();
    ct = c0() + cfb + switched();
  endfunction

  // Capacitance that one summing node charges per sample for a differential
  // voltage: the electrode pair in series, seen from both ends, the pad,
  // C0, the set trim bits and the 2 Cfb feedback plate.
  function automatic real c_island();
    c_island = 2.0 * cs1 * cs2 / (cs1 + cs2) + cp + c0() + switched() + 2.0 * cfb;
  endfunction

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  // Charges of Cint_a and Cint_b, and int2's outputs, per side about their
  // common mode. The differential mode alone is modelled, so side b holds
  // the negative of side a.
  real charge_a = 0.0;
  real charge_b = 0.0;
  real y1a = 0.0;
  real y1b = 0.0;
  real y2a = 0.0;
  real y2b = 0.0;
  real y1a_held = 0.0;
  real y1b_held = 0.0;
  real vi_released = 0.0;
  real summed = 0.0;
  int  chop_sign = 1;

  // Cint_a sits on summing node a while xa is high. Its output end stays on
  // y1a, so y1a follows the summing-node level that Cint_a sees.
  always @* begin
    y1a =  charge_a / cint + chop_sign * ota_offset / 2.0;
    y1b =  charge_b / cint - chop_sign * ota_offset / 2.0;
  end

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------

  always @(posedge rst) begin
    charge_a = 0.0;
    charge_b = 0.0;
    y2a      = 0.0;
    y2b      = 0.0;
  end

  // --------------------------------------------------------------------------
  // Phase 1
  // --------------------------------------------------------------------------

  // The excitation switches hold the electrodes until phase 1 ends, so the
  // interferer charge counts from here. int2 has sampled y1 by now.
  always @(negedge ph1) begin
    vi_released = interferer($realtime);
    y1a_held    = y1a;
    y1b_held    = y1b;
  end

  // --------------------------------------------------------------------------
  // Quantizer
  // --------------------------------------------------------------------------

  always @(posedge lclk) begin
    summed = a1 * (y1a - y1b) + a2 * (y2a - y2b) + q_offset;
    b      = summed > 0.0;
  end

  initial b = 1'b0;

  // --------------------------------------------------------------------------
  // Phase 2
  // --------------------------------------------------------------------------

  always @(posedge ph2) chop_sign = xa ? 1 : -1;

  real q_signal;
  real q_feedback;
  real q_interferer;
  real q_offset_charge;
  real q_noise;
  real q_node_a;
  real ratio;
  real pole;
  real delivered;

  always @(negedge ph2) begin

    // charges into summing node a
    q_signal        = (cx_input() - ct()) * vdd;
    q_feedback      = (bs ? -1.0 : 1.0) * cfb * vdd;
    q_interferer    = (cs1 - cs2) / (2.0 * (cs1 + cs2 + cip)) * cip * (interferer($realtime) - vi_released);
    q_offset_charge = c_island() * ota_offset / 2.0;
    q_noise         = 0.0;
    if (noise_on != 0)
      q_noise = noise_q * $dist_normal(seed, 0, 1000000) / 1.0e6 + ktc_q * $dist_normal(seed, 0, 1000000) / 1.0e6;

    // The excitation and the DAC polarity follow the chopper, the
    // interferer and the OTA offset do not.
    q_node_a = chop_sign * (q_signal + q_feedback) + q_interferer + q_offset_charge + q_noise;
    q_node_a = (1.0 - settle1) * q_node_a;

    // int1 with finite gain
    ratio     = c_island() / cint;
    pole      = (1.0 + 1.0 / gain1) / (1.0 + (1.0 + ratio) / gain1);
    delivered = 1.0 / (1.0 + (1.0 + ratio) / gain1);

    if (chop_sign > 0) begin
      charge_a = pole * charge_a + delivered * q_node_a;
      charge_b = pole * charge_b - delivered * q_node_a;
    end else begin
      charge_a = pole * charge_a - delivered * q_node_a;
      charge_b = pole * charge_b + delivered * q_node_a;
    end

    // int2 takes the y1 that it sampled in phase 1
    y2a = y2a + k2 * y1a_held;
    y2b = y2b + k2 * y1b_held;
  end

endmodule
