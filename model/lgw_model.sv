`timescale 1ns / 1ps

module lgw_model #(
    parameter PARAMETERS = "",
    parameter OV_PARAMETERS = "",
    parameter real OFFSET = 0.0,
    parameter real RATIO_ERROR = 0.0,
    parameter real OV_OFFSET = 0.0,
    parameter real OV_RATIO_ERROR = 0.0
) (
    input  real        vdd,
    input  real        vref,
    input  logic       en,
    input  logic       hyst_sel,
    input  logic [4:0] trim,
    input  logic [4:0] ovtrim,
    input  logic       preset,
    output logic       cmp_out,
    output logic       ovcmp_out,
    output logic       ov,
    output logic       rst_n,
    output logic       por_n
);

  localparam int Codes = 32;
  localparam real LowerSteps = 234.0;
  localparam real TotalSteps = 625.0;
  localparam real OvLowerSteps = 404.0;
  localparam real OvTotalSteps = 1470.0;

  // block figures, in volts at the rail and nanoseconds, typical unless a file sets them
  real tap_ratio[Codes];
  real offset;
  real hysteresis[2];
  real deglitch_delay;
  real settle_window;
  real por_rise;
  real por_fall;
  real bias_ok_rise;
  real vref_ok_rise;
  real vref_ok_fall;
  real ov_tap_ratio[Codes];
  real ov_offset;
  real ov_hysteresis;
  real ov_deglitch_delay;

  logic rail_detected;
  logic vref_present;
  logic bias_ok;
  logic por_ok;
  logic settle;
  logic preset_int;
  logic tap_good;
  logic cmp_good;
  logic settled;
  logic hyst_on;
  logic bor_good;
  real  last_change;
  logic ov_tap_good;
  logic ov_good;
  logic ov_settled;
  logic ov_ok;
  logic ov_hyst_on;
  real  ov_last_change;

  // nominal figures and the parameter file
  initial begin
    for (int u = 0; u < Codes; u++) tap_ratio[u] = (LowerSteps + u) / TotalSteps * (1.0 + RATIO_ERROR);
    offset         = OFFSET;
    hysteresis[0]  = 0.0304;
    hysteresis[1]  = 0.0374;
    deglitch_delay = 300.0;
    settle_window  = 4600.0;
    por_rise       = 1.17;
    por_fall       = 0.99;
    bias_ok_rise   = 1.30;
    vref_ok_rise   = 0.546;
    vref_ok_fall   = 0.541;
    for (int u = 0; u < Codes; u++) ov_tap_ratio[u] = (OvLowerSteps + u) / OvTotalSteps * (1.0 + OV_RATIO_ERROR);
    ov_offset         = OV_OFFSET;
    ov_hysteresis     = 0.030;
    ov_deglitch_delay = 200.0;
    if (PARAMETERS != "") read_parameters(PARAMETERS);
    if (OV_PARAMETERS != "") read_ov_parameters(OV_PARAMETERS);

    // A rail or reference that is already set at time 0 raises no event, so both are read here.
    rail_detected = 1'b0;
    vref_present  = 1'b0;
    #0;
    sense_rail();
    sense_reference();
  end

  // The block simulations give the tap ratios, the offset, both hysteresis presets and the
  // deglitch delay, so a file must hold every one of them. A missing one would otherwise keep its
  // typical value here and the model would still run.
  task automatic read_parameters(input string path);
    int    file;
    int    fields;
    int    index;
    string name;
    real   value;
    bit    seen_ratio[Codes];
    bit    seen_offset;
    bit    seen_hysteresis[2];
    bit    seen_delay;

    for (int u = 0; u < Codes; u++) seen_ratio[u] = 1'b0;
    seen_offset = 1'b0;
    seen_hysteresis[0] = 1'b0;
    seen_hysteresis[1] = 1'b0;
    seen_delay = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lgw_model: cannot open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f\n", name, value);
      if (fields != 2) $fatal(1, "lgw_model: unreadable line in %s", path);
      if ($sscanf(name, "tap_ratio_%d", index) == 1 && index >= 0 && index < Codes) begin
        tap_ratio[index] = value;
        seen_ratio[index] = 1'b1;
      end
      else if (name == "offset") begin
        offset = value;
        seen_offset = 1'b1;
      end
      else if (name == "hysteresis_0") begin
        hysteresis[0] = value;
        seen_hysteresis[0] = 1'b1;
      end
      else if (name == "hysteresis_1") begin
        hysteresis[1] = value;
        seen_hysteresis[1] = 1'b1;
      end
      else if (name == "deglitch_delay_ns") begin
        deglitch_delay = value;
        seen_delay = 1'b1;
      end
      else if (name == "settle_window_ns") settle_window = value;
      else if (name == "por_rise") por_rise = value;
      else if (name == "por_fall") por_fall = value;
      else if (name == "bias_ok_rise") bias_ok_rise = value;
      else if (name == "vref_ok_rise") vref_ok_rise = value;
      else if (name == "vref_ok_fall") vref_ok_fall = value;
      else $fatal(1, "lgw_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);

    // required figures
    for (int u = 0; u < Codes; u++)
      if (!seen_ratio[u]) $fatal(1, "lgw_model: parameter tap_ratio_%0d missing from %s", u, path);
    if (!seen_offset) $fatal(1, "lgw_model: parameter offset missing from %s", path);
    if (!seen_hysteresis[0]) $fatal(1, "lgw_model: parameter hysteresis_0 missing from %s", path);
    if (!seen_hysteresis[1]) $fatal(1, "lgw_model: parameter hysteresis_1 missing from %s", path);
    if (!seen_delay) $fatal(1, "lgw_model: parameter deglitch_delay_ns missing from %s", path);
  endtask

  // The overvoltage figures come from block simulations of their own, so they sit in a second
  // file, which must hold every one of them for the same reason.
  task automatic read_ov_parameters(input string path);
    int    file;
    int    fields;
    int    index;
    string name;
    real   value;
    bit    seen_ratio[Codes];
    bit    seen_offset;
    bit    seen_hysteresis;
    bit    seen_delay;

    for (int u = 0; u < Codes; u++) seen_ratio[u] = 1'b0;
    seen_offset = 1'b0;
    seen_hysteresis = 1'b0;
    seen_delay = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lgw_model: cannot open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f\n", name, value);
      if (fields != 2) $fatal(1, "lgw_model: unreadable line in %s", path);
      if ($sscanf(name, "ov_tap_ratio_%d", index) == 1 && index >= 0 && index < Codes) begin
        ov_tap_ratio[index] = value;
        seen_ratio[index] = 1'b1;
      end
      else if (name == "ov_offset") begin
        ov_offset = value;
        seen_offset = 1'b1;
      end
      else if (name == "ov_hysteresis") begin
        ov_hysteresis = value;
        seen_hysteresis = 1'b1;
      end
      else if (name == "ov_deglitch_delay_ns") begin
        ov_deglitch_delay = value;
        seen_delay = 1'b1;
      end
      else $fatal(1, "lgw_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);

    // required figures
    for (int u = 0; u < Codes; u++)
      if (!seen_ratio[u]) $fatal(1, "lgw_model: parameter ov_tap_ratio_%0d missing from %s", u, path);
    if (!seen_offset) $fatal(1, "lgw_model: parameter ov_offset missing from %s", path);
    if (!seen_hysteresis) $fatal(1, "lgw_model: parameter ov_hysteresis missing from %s", path);
    if (!seen_delay) $fatal(1, "lgw_model: parameter ov_deglitch_delay_ns missing from %s", path);
  endtask

  // tap index, with the msb inverted so that 00000 is the nominal tap
  function automatic int tap_index(input logic [4:0] code);
    return {~code[4], code[3:0]};
  endfunction

  // falling trip at the rail, (vref + offset) / k
  function automatic real falling_trip(input logic [4:0] code, input real reference);
    return (reference + offset) / tap_ratio[tap_index(code)];
  endfunction

  // the hysteresis sink lowers the tap, which raises the rising trip by its preset
  function automatic real rising_trip(input logic [4:0] code, input real reference, input logic preset_select);
    return falling_trip(code, reference) + hysteresis[preset_select];
  endfunction

  // rising overvoltage trip at the rail, (vref + offset) / k
  function automatic real ov_rising_trip(input logic [4:0] code, input real reference);
    return (reference + ov_offset) / ov_tap_ratio[tap_index(code)];
  endfunction

  // the hysteresis source raises the tap, which lowers the exit trip by its value
  function automatic real ov_exit_trip(input logic [4:0] code, input real reference);
    return ov_rising_trip(code, reference) - ov_hysteresis;
  endfunction

  // power-on detector and good flags, each a schmitt trigger
  task automatic sense_rail();
    if (vdd >= por_rise) rail_detected = 1'b1;
    else if (vdd < por_fall) rail_detected = 1'b0;
    bias_ok = vdd >= bias_ok_rise;
  endtask

  task automatic sense_reference();
    if (vref >= vref_ok_rise) vref_present = 1'b1;
    else if (vref < vref_ok_fall) vref_present = 1'b0;
  endtask

  always @(vdd) sense_rail();
  always @(vref) sense_reference();

  assign por_ok = rail_detected & vref_present & bias_ok;

  // enable settle window, which holds preset_int after en rises
  initial settle = 1'b0;

  always @(posedge en) begin
    settle = 1'b1;
    #(settle_window);
    settle = 1'b0;
  end

  assign preset_int = preset | settle;

  // comparator, good when the tap is above vref plus the offset
  always @(vdd, vref, trim, hyst_on, hyst_sel, en, bias_ok, offset) begin
    if (!en || !bias_ok) tap_good = 1'b0;
    else if (hyst_on) tap_good = vdd >= rising_trip(trim, vref, hyst_sel);
    else tap_good = vdd >= falling_trip(trim, vref);
  end

  assign cmp_good = preset_int | tap_good;

  // deglitch, which passes a level only once it has held for the delay
  // Every edge of the state or of its clears restarts the delay, so a por_ok pulse or a short
  // comparator flip never reaches bor_good.
  initial begin
    settled     = 1'b0;
    last_change = 0.0;
  end

  always @(cmp_good, por_ok, en) last_change = $realtime;

  always begin
    @(cmp_good, por_ok, en);
    #0;
    while (por_ok && en && settled !== cmp_good && $realtime < last_change + deglitch_delay)
      #(last_change + deglitch_delay - $realtime);
    if (!por_ok) settled = 1'b0;
    else if (!en) settled = 1'b1;
    else settled = cmp_good;
  end

  assign bor_good = por_ok & (settled | ~en);
  assign hyst_on  = ~bor_good & ~preset_int & en;

  // overvoltage comparator, good while the tap is below vref plus the offset
  // Without en or bias its lgw_comparator reads 0 like the brown-out one, which here means over.
  // ov and the second deglitch wait for por_ok and en, so only ovcmp_out shows it.
  always @(vdd, vref, ovtrim, ov_hyst_on, en, bias_ok, ov_offset) begin
    if (!en || !bias_ok) ov_tap_good = 1'b0;
    else if (ov_hyst_on) ov_tap_good = vdd < ov_exit_trip(ovtrim, vref);
    else ov_tap_good = vdd < ov_rising_trip(ovtrim, vref);
  end

  assign ov_good = preset_int | ov_tap_good;

  // second deglitch, cleared to not over by por_ok and held there while en is low
  initial begin
    ov_settled     = 1'b1;
    ov_last_change = 0.0;
  end

  always @(ov_good, por_ok, en) ov_last_change = $realtime;

  always begin
    @(ov_good, por_ok, en);
    #0;
    while (por_ok && en && ov_settled !== ov_good && $realtime < ov_last_change + ov_deglitch_delay)
      #(ov_last_change + ov_deglitch_delay - $realtime);
    if (!por_ok || !en) ov_settled = 1'b1;
    else ov_settled = ov_good;
  end

  assign ov_ok      = ov_settled;
  assign ov_hyst_on = ~ov_ok & ~preset_int & en;

  // outputs
  assign rst_n     = por_ok & (bor_good | ~en);
  assign por_n     = por_ok;
  assign cmp_out   = cmp_good & por_ok;
  assign ovcmp_out = ov_good & por_ok;
  assign ov        = por_ok & en & ~ov_ok;

endmodule
