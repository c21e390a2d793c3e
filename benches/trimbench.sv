`timescale 1ns / 1ps

module trimbench_part #(
    parameter NAME = "",
    parameter real OFFSET = 0.0,
    parameter real RATIO_ERROR = 0.0,
    parameter real OV_OFFSET = 0.0,
    parameter real OV_RATIO_ERROR = 0.0
) (
    input  logic clk,
    output int   failures,
    output logic finished
);

  localparam real Rail = 1.50;
  localparam real OvRail = 2.10;
  localparam real Reference = 0.600;
  localparam real ResetReference = 0.50;
  localparam real StepTime = 10.0;
  localparam real TripResolution = 10.0e-6;
  localparam real RampAbove = 0.060;
  localparam real RampBelow = 0.020;
  localparam real OvRampBelow = 0.060;
  localparam real OvRampAbove = 0.020;
  localparam real LowestRamp = 1.35;
  localparam real Clearance = 0.1e-3;
  localparam real RailSettle = 5_000.0;
  localparam int Bits = 5;
  localparam int SyncClocks = 2;
  localparam int PresetClocks = 2;
  localparam int DecisionClocks = PresetClocks + 16;
  localparam int DoneClocks = SyncClocks + Bits * DecisionClocks;
  localparam int DoneLimit = 200;
  localparam int TargetChangeClock = 45;
  localparam logic BrownOut = 1'b0;
  localparam logic Overvoltage = 1'b1;

  typedef enum {
    Plain,
    StartPulse,
    StartHeld,
    TargetChange,
    TesterReset,
    ReferenceReset
  } disturbance_t;

  real        vdd;
  real        vref;
  logic       en;
  logic       hyst_sel;
  logic       start;
  logic       target;
  logic       tester_por_n;
  logic [4:0] trim;
  logic [4:0] ovtrim;
  logic       preset;
  logic       done;
  logic       cmp_out;
  logic       ovcmp_out;
  logic       ov;
  logic       rst_n;
  logic       model_por_n;
  logic       por_n;
  logic [4:0] held_trim;
  logic [4:0] held_ovtrim;

  lgw_model #(
      .OFFSET(OFFSET),
      .RATIO_ERROR(RATIO_ERROR),
      .OV_OFFSET(OV_OFFSET),
      .OV_RATIO_ERROR(OV_RATIO_ERROR)
  ) model (
      .vdd(vdd),
      .vref(vref),
      .en(en),
      .hyst_sel(hyst_sel),
      .trim(trim),
      .ovtrim(ovtrim),
      .preset(preset),
      .cmp_out(cmp_out),
      .ovcmp_out(ovcmp_out),
      .ov(ov),
      .rst_n(rst_n),
      .por_n(model_por_n)
  );

  lgw_trim logic_under_test (
      .clk(clk),
      .por_n(por_n),
      .start(start),
      .target(target),
      .cmp_out(cmp_out),
      .ovcmp_out(ovcmp_out),
      .trim(trim),
      .ovtrim(ovtrim),
      .preset(preset),
      .done(done)
  );

  assign por_n = model_por_n & tester_por_n;

  // falling trip at the rail of a two's-complement code, from the divider's own equation
  function automatic real part_trip(input int code);
    return (Reference + OFFSET) * 625.0 / ((250.0 + code) * (1.0 + RATIO_ERROR));
  endfunction

  // rising overvoltage trip at the rail, from the overvoltage divider's equation
  function automatic real part_ov_trip(input int code);
    return (Reference + OV_OFFSET) * 1470.0 / ((420.0 + code) * (1.0 + OV_RATIO_ERROR));
  endfunction

  function automatic real trip_of(input logic selected, input int code);
    return selected == Overvoltage ? part_ov_trip(code) : part_trip(code);
  endfunction

  function automatic real rail_of(input logic selected);
    return selected == Overvoltage ? OvRail : Rail;
  endfunction

  // Both searches keep a bit whose trip lies above the forced rail, so the answer is the highest
  // such code.
  function automatic int expected_code(input logic selected);
    int best = -16;
    for (int code = -16; code <= 15; code++) if (trip_of(selected, code) > rail_of(selected)) best = code;
    return best;
  endfunction

  function automatic int pin_code(input logic [4:0] pins);
    return $signed(pins);
  endfunction

  function automatic string target_name(input logic selected);
    return selected == Overvoltage ? "overvoltage" : "brown-out";
  endfunction

  function automatic string disturbance_name(input disturbance_t disturbance);
    case (disturbance)
      Plain: return "search";
      StartPulse: return "search with start pulses";
      StartHeld: return "search with start held";
      TargetChange: return "search with target changed";
      TesterReset: return "search reset by the tester";
      default: return "search reset by a low reference";
    endcase
  endfunction

  task automatic fail(input string step, input string reason);
    failures++;
    $display("FAIL %0s, %0s: %0s", NAME, step, reason);
  endtask

  task automatic ramp(input real target_level, input real duration);
    real from = vdd;
    int  steps = int'(duration / StepTime);
    for (int i = 1; i <= steps; i++) begin
      #(StepTime);
      vdd = from + (target_level - from) * i / steps;
    end
  endtask

  task automatic force_rail(input logic selected);
    if (vdd < rail_of(selected) - 1.0e-6 || vdd > rail_of(selected) + 1.0e-6) begin
      ramp(rail_of(selected), 10_000.0);
      #(RailSettle);
    end
  endtask

  task automatic check_reset_state(input string step);
    if (trim !== 5'b00000) fail(step, $sformatf("trim is %b, the reset state is 00000", trim));
    if (ovtrim !== 5'b00000) fail(step, $sformatf("ovtrim is %b, the reset state is 00000", ovtrim));
    if (preset !== 1'b0) fail(step, $sformatf("preset is %b, the reset state is 0", preset));
    if (done !== 1'b0) fail(step, $sformatf("done is %b, the reset state is 0", done));
  endtask

  task automatic check_reset_hold(input string step);
    repeat (3) begin
      @(posedge clk);
      #1;
      check_reset_state({step, ", reset held"});
    end
  endtask

  task automatic check_idle(input string step, input int clocks, input logic done_level);
    repeat (clocks) begin
      @(posedge clk);
      #1;
      if (trim !== held_trim) fail(step, $sformatf("trim moved to %b while idle, it held %b", trim, held_trim));
      if (ovtrim !== held_ovtrim) fail(step, $sformatf("ovtrim moved to %b while idle, it held %b", ovtrim, held_ovtrim));
      if (preset !== 1'b0) fail(step, "preset rose while idle");
      if (done !== done_level) fail(step, $sformatf("done is %b while idle, expected %b", done, done_level));
    end
  endtask

  // the code that a search must leave alone, on its pins and as it was held before the search
  task automatic check_kept(input string step, input logic selected, input int n);
    if (selected == Overvoltage && trim !== held_trim)
      fail(step, $sformatf("trim is %b at clock %0d, the brown-out code held %b", trim, n, held_trim));
    if (selected == BrownOut && ovtrim !== held_ovtrim)
      fail(step, $sformatf("ovtrim is %b at clock %0d, the overvoltage code held %b", ovtrim, n, held_ovtrim));
  endtask

  task automatic after_reset(input string step);
    held_trim   = 5'b00000;
    held_ovtrim = 5'b00000;
    check_idle({step, ", after por_n rose"}, 4, 1'b0);
  endtask

  // A reset disturbance returns as soon as the reset is checked, so the caller runs a new search.
  task automatic search(input logic selected, input disturbance_t disturbance);
    string      step = {target_name(selected), " ", disturbance_name(disturbance)};
    int         expected = expected_code(selected);
    real        forced = rail_of(selected);
    int         decided = 0;
    int         trial = 0;
    int         bit_number;
    int         phase;
    int         clocks;
    logic [4:0] searched;
    logic       decision;
    logic       predicted;

    force_rail(selected);
    @(negedge clk);
    target = selected;
    start  = 1'b1;

    // clock by clock from the first edge that sees start
    for (int n = 0; n <= DoneClocks; n++) begin
      @(posedge clk);
      #1;
      searched = selected == Overvoltage ? ovtrim : trim;
      decision = selected == Overvoltage ? ovcmp_out : cmp_out;
      check_kept(step, selected, n);
      if (n < SyncClocks) begin
        if (preset !== 1'b0) fail(step, $sformatf("preset is %b at clock %0d, before the search starts", preset, n));
        if (searched !== (selected == Overvoltage ? held_ovtrim : held_trim))
          fail(step, $sformatf("the searched code is %b at clock %0d, before the search starts", searched, n));
      end else if (n < DoneClocks) begin
        bit_number = (n - SyncClocks) / DecisionClocks;
        phase = (n - SyncClocks) % DecisionClocks;
        trial = decided | (1 << (Bits - 1 - bit_number));
        if (searched !== 5'(trial - 16))
          fail(step, $sformatf("the searched code is %b at clock %0d in decision %0d, the trial code is %b", searched, n,
                               bit_number, 5'(trial - 16)));
        if (phase < PresetClocks && preset !== 1'b1)
          fail(step, $sformatf("preset is %b at clock %0d, the first %0d clocks of decision %0d", preset, n, PresetClocks, bit_number));
        if (phase >= PresetClocks && preset !== 1'b0)
          fail(step, $sformatf("preset is %b at clock %0d while decision %0d samples", preset, n, bit_number));
        if (done !== 1'b0) fail(step, $sformatf("done is %b at clock %0d, before the last decision", done, n));

        // The synchroniser takes the comparator two clocks before the decision. cmp_out reads good
        // with the trip below the rail, and ovcmp_out reads 1 with the trip above it.
        predicted = trip_of(selected, pin_code(searched)) > forced;
        if (selected == BrownOut) predicted = !predicted;
        if (phase == DecisionClocks - 2 && decision !== predicted)
          fail(step, $sformatf("the comparator reads %b at code %b, the trip of %.5f V predicts %b", decision, searched,
                               trip_of(selected, pin_code(searched)), predicted));
        if (phase == DecisionClocks - 1 && trip_of(selected, trial - 16) > forced) decided = trial;
      end

      // stimulus half a clock after the edge
      @(negedge clk);
      if (n == 3) start = 1'b0;
      case (disturbance)
        StartPulse: begin
          if (n == 25 || n == 73) start = 1'b1;
          if (n == 27 || n == 75) start = 1'b0;
        end
        StartHeld: if (n == 60) start = 1'b1;
        TargetChange: if (n == TargetChangeClock) target = ~selected;
        TesterReset:
        if (n == 38) begin
          tester_por_n = 1'b0;
          #1;
          check_reset_state({step, ", por_n low in a preset"});
          check_reset_hold(step);
          @(negedge clk);
          tester_por_n = 1'b1;
          after_reset(step);
          return;
        end
        ReferenceReset:
        if (n == 64) begin
          vref = ResetReference;
          #1;
          if (model_por_n !== 1'b0) fail(step, $sformatf("the model's por_n is %b with vref at %.2f V", model_por_n, vref));
          check_reset_state({step, ", por_n low while sampling"});
          check_reset_hold(step);
          @(negedge clk);
          vref = Reference;
          #1;
          if (model_por_n !== 1'b1) fail(step, "the model's por_n stays low with vref back at 0.600 V");
          after_reset(step);
          return;
        end
        default: ;
      endcase
    end

    // the loop ends half a clock after the edge of the last decision, where done must be high
    searched = selected == Overvoltage ? ovtrim : trim;
    if (decided - 16 != expected)
      fail(step, $sformatf("the bench's own search gives %0d and the highest code above the rail is %0d", decided - 16, expected));
    if (done !== 1'b1) begin
      clocks = DoneClocks;
      while (done !== 1'b1 && clocks < DoneLimit) begin
        @(posedge clk);
        #1;
        clocks++;
      end
      if (done === 1'b1) fail(step, $sformatf("done rose at clock %0d, expected at clock %0d", clocks, DoneClocks));
      else fail(step, $sformatf("no done within %0d clocks of start", DoneLimit));
    end
    if (preset !== 1'b0) fail(step, $sformatf("preset is %b at done", preset));
    if (searched !== 5'(expected))
      fail(step, $sformatf("code at done is %0d (%b), expected %0d", pin_code(searched), searched, expected));
    check_kept(step, selected, DoneClocks);
    if (selected == Overvoltage) held_ovtrim = 5'(expected);
    else held_trim = 5'(expected);

    if (disturbance == StartHeld) begin
      check_idle({step, ", start high after done"}, 10, 1'b1);
      @(negedge clk);
      start = 1'b0;
    end
    check_idle({step, ", after done"}, 6, 1'b1);
  endtask

  // a start already high when reset ends is no rising edge, so no search may follow
  task automatic start_through_reset();
    string step = "start high through reset";

    @(negedge clk);
    start = 1'b1;
    tester_por_n = 1'b0;
    check_reset_hold(step);
    held_trim   = 5'b00000;
    held_ovtrim = 5'b00000;
    @(negedge clk);
    tester_por_n = 1'b1;
    check_idle(step, 4 * DecisionClocks, 1'b0);
    @(negedge clk);
    start = 1'b0;
    check_idle({step, ", start low"}, 4, 1'b0);
  endtask

  function automatic string reach(input logic selected, input real spacing);
    if (trip_of(selected, -16) <= rail_of(selected)) return "every trip below the rail";
    if (trip_of(selected, 15) > rail_of(selected) + spacing) return "every trip above the rail";
    return "in range";
  endfunction

  // The trimmed trip must lie at or above the forced rail and within one step of it, unless every
  // trip lies on one side of the rail.
  task automatic check_trimmed(input string step, input logic selected, input int code, input real trip);
    real   spacing = code < 15 ? trip_of(selected, code) - trip_of(selected, code + 1)
                               : trip_of(selected, code - 1) - trip_of(selected, code);
    real   forced = rail_of(selected);
    string where = reach(selected, trip_of(selected, 14) - trip_of(selected, 15));

    $display("part %0s: %0s offset %.1f mV, ratio error %.2f %%, code %0d, trip %.5f V, %0s", NAME,
             target_name(selected), (selected == Overvoltage ? OV_OFFSET : OFFSET) * 1000,
             (selected == Overvoltage ? OV_RATIO_ERROR : RATIO_ERROR) * 100, code, trip, where);

    if (trip < trip_of(selected, code) - TripResolution || trip > trip_of(selected, code) + TripResolution)
      fail(step, $sformatf("trip %.5f V at code %0d, the divider equation gives %.5f V", trip, code, trip_of(selected, code)));
    if (where == "every trip below the rail") begin
      if (code != -16 || trip > forced)
        fail(step, $sformatf("every trip is below the rail, yet code %0d trips at %.5f V", code, trip));
    end else if (where == "every trip above the rail") begin
      if (code != 15 || trip < forced + spacing)
        fail(step, $sformatf("even the top code trips a step above the rail, yet code %0d trips at %.5f V", code, trip));
    end else if (trip < forced || trip > forced + spacing) begin
      fail(step, $sformatf("trip %.5f V at code %0d is not within the step of %.2f mV at or above %.2f V", trip, code,
                           spacing * 1000, forced));
    end
  endtask

  // The rail first rises above the rising trip, so the comparator is good and its hysteresis off.
  // The ramp stops above the model's bias_ok level, as below it the model resets the logic.
  task automatic measure_trip();
    string step = "falling trip of the trimmed part";
    int    code = pin_code(trim);
    real   ramp_top = part_trip(code) + RampAbove;
    real   ramp_bottom = part_trip(code) - RampBelow < LowestRamp ? LowestRamp : part_trip(code) - RampBelow;
    int    steps = int'((ramp_top - ramp_bottom) / TripResolution);
    real   fall = 0.0;

    ramp(ramp_top, 10_000.0);
    #(RailSettle);
    if (cmp_out !== 1'b1) fail(step, $sformatf("cmp_out is %b with the rail at %.3f V", cmp_out, ramp_top));

    // down at 1 mV/us
    for (int i = 1; i <= steps && fall == 0.0; i++) begin
      vdd = ramp_top - i * TripResolution;
      #(StepTime);
      if (cmp_out === 1'b0) fall = vdd;
    end

    if (fall == 0.0) fail(step, $sformatf("cmp_out never fell between %.3f V and %.3f V", ramp_top, ramp_bottom));
    else check_trimmed(step, BrownOut, code, fall + TripResolution / 2);
    ramp(Rail, 10_000.0);
  endtask

  // The rail first falls below the exit trip, so the overvoltage comparator reads not over with its
  // hysteresis off, and then rises at 1 mV/us.
  task automatic measure_ov_trip();
    string step = "rising overvoltage trip of the trimmed part";
    int    code = pin_code(ovtrim);
    real   ramp_bottom = part_ov_trip(code) - OvRampBelow;
    real   ramp_top = part_ov_trip(code) + OvRampAbove;
    int    steps = int'((ramp_top - ramp_bottom) / TripResolution);
    real   rise = 0.0;

    ramp(ramp_bottom, 10_000.0);
    #(RailSettle);
    if (ovcmp_out !== 1'b1) fail(step, $sformatf("ovcmp_out is %b with the rail at %.3f V", ovcmp_out, ramp_bottom));

    // up at 1 mV/us
    for (int i = 1; i <= steps && rise == 0.0; i++) begin
      vdd = ramp_bottom + i * TripResolution;
      #(StepTime);
      if (ovcmp_out === 1'b0) rise = vdd;
    end

    if (rise == 0.0) fail(step, $sformatf("ovcmp_out never fell between %.3f V and %.3f V", ramp_bottom, ramp_top));
    else check_trimmed(step, Overvoltage, code, rise - TripResolution / 2);
    ramp(OvRail, 10_000.0);
  endtask

  initial begin
    failures = 0;
    finished = 1'b0;
    vdd = 0.0;
    vref = 0.0;
    en = 1'b0;
    hyst_sel = 1'b0;
    start = 1'b0;
    target = BrownOut;
    tester_por_n = 1'b1;
    held_trim = 5'b00000;
    held_ovtrim = 5'b00000;

    // a part whose trip lies on its forced rail would make the expected code a matter of rounding
    for (int code = -16; code <= 15; code++) begin
      if (part_trip(code) > Rail - Clearance && part_trip(code) < Rail + Clearance)
        fail("part", $sformatf("the trip of code %0d is %.5f V, within %.1f mV of the rail", code, part_trip(code),
                               Clearance * 1000));
      if (part_ov_trip(code) > OvRail - Clearance && part_ov_trip(code) < OvRail + Clearance)
        fail("part", $sformatf("the overvoltage trip of code %0d is %.5f V, within %.1f mV of the rail", code,
                               part_ov_trip(code), Clearance * 1000));
    end

    // reference and enable a little after time zero, so the model's processes see both edges
    #(100.0);
    vref = Reference;
    en   = 1'b1;

    // power-up
    ramp(0.9, 6_000.0);
    if (model_por_n !== 1'b0) fail("power-up", $sformatf("the model's por_n is %b with the rail at 0.9 V", model_por_n));
    check_reset_state("power-up, rail at 0.9 V");
    ramp(Rail, 4_000.0);
    #(10_000.0);
    if (model_por_n !== 1'b1) fail("power-up", $sformatf("the model's por_n is %b with the rail at %.2f V", model_por_n, Rail));
    check_reset_state("power-up, before start");

    // brown-out searches
    search(BrownOut, Plain);
    measure_trip();
    search(BrownOut, StartPulse);
    search(BrownOut, StartHeld);
    search(BrownOut, TesterReset);
    search(BrownOut, Plain);
    search(BrownOut, ReferenceReset);
    search(BrownOut, Plain);
    start_through_reset();
    search(BrownOut, Plain);

    // overvoltage searches, each of which keeps the brown-out code
    search(Overvoltage, Plain);
    measure_ov_trip();
    search(Overvoltage, TargetChange);
    search(BrownOut, TargetChange);
    search(Overvoltage, StartPulse);
    search(Overvoltage, TesterReset);
    search(Overvoltage, Plain);
    search(Overvoltage, ReferenceReset);
    search(BrownOut, Plain);
    search(Overvoltage, StartHeld);

    finished = 1'b1;
  end

endmodule

module trimbench;

  localparam real ClockPeriod = 500.0;
  localparam int Parts = 11;
  localparam int ClockLimit = 8000;

  logic clk = 1'b0;
  int   failures[Parts];
  logic finished[Parts];

  always #(ClockPeriod / 2) clk = ~clk;

  // Parts run from the bottom of the brown-out range to the top, and from the top of the
  // overvoltage range to the bottom, so that the two codes of a part differ.
  trimbench_part #(.NAME("low_out"), .OFFSET(-0.045), .OV_OFFSET(0.030)) low_out (
      .clk, .failures(failures[0]), .finished(finished[0]));
  trimbench_part #(.NAME("low_edge"), .OFFSET(-0.037), .OV_OFFSET(0.0218)) low_edge (
      .clk, .failures(failures[1]), .finished(finished[1]));
  trimbench_part #(.NAME("negative"), .OFFSET(-0.026), .OV_OFFSET(0.018)) negative (
      .clk, .failures(failures[2]), .finished(finished[2]));
  trimbench_part #(.NAME("ratio_high"), .RATIO_ERROR(0.015), .OV_OFFSET(0.013)) ratio_high (
      .clk, .failures(failures[3]), .finished(finished[3]));
  trimbench_part #(.NAME("both_low"), .OFFSET(-0.010), .RATIO_ERROR(-0.008), .OV_OFFSET(0.005), .OV_RATIO_ERROR(-0.006))
      both_low (.clk, .failures(failures[4]), .finished(finished[4]));
  trimbench_part #(.NAME("minus_one"), .OFFSET(-0.001), .OV_OFFSET(0.001)) minus_one (
      .clk, .failures(failures[5]), .finished(finished[5]));
  trimbench_part #(.NAME("zero"), .OFFSET(0.001), .OV_OFFSET(-0.001)) zero (
      .clk, .failures(failures[6]), .finished(finished[6]));
  trimbench_part #(.NAME("positive"), .OFFSET(0.013), .OV_RATIO_ERROR(0.010)) positive (
      .clk, .failures(failures[7]), .finished(finished[7]));
  trimbench_part #(.NAME("ten"), .OFFSET(0.025), .OV_OFFSET(-0.012)) ten (
      .clk, .failures(failures[8]), .finished(finished[8]));
  trimbench_part #(.NAME("high_edge"), .OFFSET(0.037), .OV_OFFSET(-0.022)) high_edge (
      .clk, .failures(failures[9]), .finished(finished[9]));
  trimbench_part #(.NAME("high_out"), .OFFSET(0.045), .OV_OFFSET(-0.025)) high_out (
      .clk, .failures(failures[10]), .finished(finished[10]));

  // every part must finish within the clock limit, and one that doesn't is a failure
  initial begin
    int clocks;
    int total;
    int running;

    clocks = 0;
    total = 0;
    running = Parts;
    while (running > 0 && clocks < ClockLimit) begin
      @(posedge clk);
      clocks++;
      running = 0;
      for (int i = 0; i < Parts; i++) if (finished[i] !== 1'b1) running++;
    end

    for (int i = 0; i < Parts; i++) begin
      total += failures[i];
      if (finished[i] !== 1'b1) begin
        total++;
        $display("FAIL part %0d: not finished within %0d clocks", i, ClockLimit);
      end
    end
    $display("failures = %0d", total);
    $finish;
  end

endmodule
