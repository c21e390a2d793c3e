`timescale 1ns / 1ps

module trimbench_part #(
    parameter NAME = "",
    parameter real OFFSET = 0.0,
    parameter real RATIO_ERROR = 0.0
) (
    input  logic clk,
    output int   failures,
    output logic finished
);

  localparam real Rail = 1.50;
  localparam real Reference = 0.600;
  localparam real ResetReference = 0.50;
  localparam real StepTime = 10.0;
  localparam real TripResolution = 10.0e-6;
  localparam real RampAbove = 0.060;
  localparam real RampBelow = 0.020;
  localparam real LowestRamp = 1.35;
  localparam real Clearance = 0.1e-3;
  localparam int Bits = 5;
  localparam int SyncClocks = 2;
  localparam int PresetClocks = 2;
  localparam int DecisionClocks = PresetClocks + 16;
  localparam int DoneClocks = SyncClocks + Bits * DecisionClocks;
  localparam int DoneLimit = 200;

  typedef enum {
    Plain,
    StartPulse,
    StartHeld,
    TesterReset,
    ReferenceReset
  } disturbance_t;

  real        vdd;
  real        vref;
  logic       en;
  logic       hyst_sel;
  logic       start;
  logic       tester_por_n;
  logic [4:0] trim;
  logic       preset;
  logic       done;
  logic       cmp_out;
  logic       rst_n;
  logic       model_por_n;
  logic       por_n;

  lgw_model #(
      .OFFSET(OFFSET),
      .RATIO_ERROR(RATIO_ERROR)
  ) model (
      .vdd(vdd),
      .vref(vref),
      .en(en),
      .hyst_sel(hyst_sel),
      .trim(trim),
      .preset(preset),
      .cmp_out(cmp_out),
      .rst_n(rst_n),
      .por_n(model_por_n)
  );

  lgw_trim logic_under_test (
      .clk(clk),
      .por_n(por_n),
      .start(start),
      .cmp_out(cmp_out),
      .trim(trim),
      .preset(preset),
      .done(done)
  );

  assign por_n = model_por_n & tester_por_n;

  // falling trip at the rail of a two's-complement code, from the divider's own equation
  function automatic real part_trip(input int code);
    return (Reference + OFFSET) * 625.0 / ((250.0 + code) * (1.0 + RATIO_ERROR));
  endfunction

  function automatic int expected_code();
    int best = -16;
    for (int code = -16; code <= 15; code++) if (part_trip(code) > Rail) best = code;
    return best;
  endfunction

  function automatic int pin_code(input logic [4:0] pins);
    return $signed(pins);
  endfunction

  function automatic string disturbance_name(input disturbance_t disturbance);
    case (disturbance)
      Plain: return "search";
      StartPulse: return "search with start pulses";
      StartHeld: return "search with start held";
      TesterReset: return "search reset by the tester";
      default: return "search reset by a low reference";
    endcase
  endfunction

  task automatic fail(input string step, input string reason);
    failures++;
    $display("FAIL %0s, %0s: %0s", NAME, step, reason);
  endtask

  task automatic ramp(input real target, input real duration);
    real from = vdd;
    int  steps = int'(duration / StepTime);
    for (int i = 1; i <= steps; i++) begin
      #(StepTime);
      vdd = from + (target - from) * i / steps;
    end
  endtask

  task automatic check_reset_state(input string step);
    if (trim !== 5'b00000) fail(step, $sformatf("trim is %b, the reset state is 00000", trim));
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

  task automatic check_idle(input string step, input int clocks, input logic [4:0] pins, input logic done_level);
    repeat (clocks) begin
      @(posedge clk);
      #1;
      if (trim !== pins) fail(step, $sformatf("trim moved to %b while idle, it held %b", trim, pins));
      if (preset !== 1'b0) fail(step, "preset rose while idle");
      if (done !== done_level) fail(step, $sformatf("done is %b while idle, expected %b", done, done_level));
    end
  endtask

  // A reset disturbance returns as soon as the reset is checked, so the caller runs a new search.
  task automatic search(input disturbance_t disturbance);
    string step = disturbance_name(disturbance);
    int    expected = expected_code();
    int    decided = 0;
    int    trial = 0;
    int    bit_number;
    int    phase;
    int    clocks;
    logic  predicted_good;

    @(negedge clk);
    start = 1'b1;

    // clock by clock from the first edge that sees start
    for (int n = 0; n <= DoneClocks; n++) begin
      @(posedge clk);
      #1;
      if (n < SyncClocks) begin
        if (preset !== 1'b0) fail(step, $sformatf("preset is %b at clock %0d, before the search starts", preset, n));
      end else if (n < DoneClocks) begin
        bit_number = (n - SyncClocks) / DecisionClocks;
        phase = (n - SyncClocks) % DecisionClocks;
        trial = decided | (1 << (Bits - 1 - bit_number));
        if (trim !== 5'(trial - 16))
          fail(step, $sformatf("trim is %b at clock %0d in decision %0d, the trial code is %b", trim, n, bit_number, 5'(trial - 16)));
        if (phase < PresetClocks && preset !== 1'b1)
          fail(step, $sformatf("preset is %b at clock %0d, the first %0d clocks of decision %0d", preset, n, PresetClocks, bit_number));
        if (phase >= PresetClocks && preset !== 1'b0)
          fail(step, $sformatf("preset is %b at clock %0d while decision %0d samples", preset, n, bit_number));
        if (done !== 1'b0) fail(step, $sformatf("done is %b at clock %0d, before the last decision", done, n));

        // the synchroniser takes cmp_out two clocks before the decision
        predicted_good = !(part_trip(pin_code(trim)) > Rail);
        if (phase == DecisionClocks - 2 && cmp_out !== predicted_good)
          fail(step, $sformatf("cmp_out is %b at code %b, the trip of %.5f V predicts %b", cmp_out, trim,
                               part_trip(pin_code(trim)), predicted_good));
        if (phase == DecisionClocks - 1 && part_trip(trial - 16) > Rail) decided = trial;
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
        TesterReset:
        if (n == 38) begin
          tester_por_n = 1'b0;
          #1;
          check_reset_state({step, ", por_n low in a preset"});
          check_reset_hold(step);
          @(negedge clk);
          tester_por_n = 1'b1;
          check_idle({step, ", after por_n rose"}, 4, 5'b00000, 1'b0);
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
          check_idle({step, ", after por_n rose"}, 4, 5'b00000, 1'b0);
          return;
        end
        default: ;
      endcase
    end

    // the loop ends half a clock after the edge of the last decision, where done must be high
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
    if (trim !== 5'(expected)) fail(step, $sformatf("code at done is %0d (%b), expected %0d", pin_code(trim), trim, expected));

    if (disturbance == StartHeld) begin
      check_idle({step, ", start high after done"}, 10, 5'(expected), 1'b1);
      @(negedge clk);
      start = 1'b0;
    end
    check_idle({step, ", after done"}, 6, 5'(expected), 1'b1);
  endtask

  // a start already high when reset ends is no rising edge, so no search may follow
  task automatic start_through_reset();
    string step = "start high through reset";

    @(negedge clk);
    start = 1'b1;
    tester_por_n = 1'b0;
    check_reset_hold(step);
    @(negedge clk);
    tester_por_n = 1'b1;
    check_idle(step, 4 * DecisionClocks, 5'b00000, 1'b0);
    @(negedge clk);
    start = 1'b0;
    check_idle({step, ", start low"}, 4, 5'b00000, 1'b0);
  endtask

  // The rail first rises above the rising trip, so the comparator is good and its hysteresis off.
  // The ramp stops above the model's bias_ok level, as below it the model resets the logic.
  task automatic measure_trip();
    string step = "trip of the trimmed part";
    int    code = pin_code(trim);
    real   ramp_top = part_trip(code) + RampAbove;
    real   ramp_bottom = part_trip(code) - RampBelow < LowestRamp ? LowestRamp : part_trip(code) - RampBelow;
    int    steps = int'((ramp_top - ramp_bottom) / TripResolution);
    real   fall = 0.0;
    real   trip;
    real   spacing;
    string reach;

    ramp(ramp_top, 10_000.0);
    #(5_000.0);
    if (cmp_out !== 1'b1) fail(step, $sformatf("cmp_out is %b with the rail at %.3f V", cmp_out, ramp_top));

    // down at 1 mV/us
    for (int i = 1; i <= steps && fall == 0.0; i++) begin
      vdd = ramp_top - i * TripResolution;
      #(StepTime);
      if (cmp_out === 1'b0) fall = vdd;
    end

    if (fall == 0.0) begin
      fail(step, $sformatf("cmp_out never fell between %.3f V and %.3f V", ramp_top, ramp_bottom));
    end else begin
      trip = fall + TripResolution / 2;
      spacing = code < 15 ? part_trip(code) - part_trip(code + 1) : part_trip(code - 1) - part_trip(code);
      if (part_trip(-16) <= Rail) reach = "every trip below the rail";
      else if (part_trip(15) > Rail + part_trip(14) - part_trip(15)) reach = "every trip above the rail";
      else reach = "in range";
      $display("part %0s: offset %.1f mV, ratio error %.2f %%, code %0d, falling trip %.5f V, %0s", NAME, OFFSET * 1000,
               RATIO_ERROR * 100, code, trip, reach);

      if (trip < part_trip(code) - TripResolution || trip > part_trip(code) + TripResolution)
        fail(step, $sformatf("falling trip %.5f V at code %0d, the divider equation gives %.5f V", trip, code, part_trip(code)));
      if (reach == "every trip below the rail") begin
        if (code != -16 || trip > Rail)
          fail(step, $sformatf("every trip is below the rail, yet code %0d trips at %.5f V", code, trip));
      end else if (reach == "every trip above the rail") begin
        if (code != 15 || trip < Rail + spacing)
          fail(step, $sformatf("even the top code trips a step above the rail, yet code %0d trips at %.5f V", code, trip));
      end else if (trip < Rail || trip > Rail + spacing) begin
        fail(step, $sformatf("falling trip %.5f V at code %0d is not within the step of %.2f mV at or above %.2f V", trip,
                             code, spacing * 1000, Rail));
      end
    end

    ramp(Rail, 10_000.0);
  endtask

  initial begin
    failures = 0;
    finished = 1'b0;
    vdd = 0.0;
    vref = 0.0;
    en = 1'b0;
    hyst_sel = 1'b0;
    start = 1'b0;
    tester_por_n = 1'b1;

    // a part whose trip lies on the rail would make the expected code a matter of rounding
    for (int code = -16; code <= 15; code++)
      if (part_trip(code) > Rail - Clearance && part_trip(code) < Rail + Clearance)
        fail("part", $sformatf("the trip of code %0d is %.5f V, within %.1f mV of the rail", code, part_trip(code),
                               Clearance * 1000));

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

    search(Plain);
    measure_trip();
    search(StartPulse);
    search(StartHeld);
    search(TesterReset);
    search(Plain);
    search(ReferenceReset);
    search(Plain);
    start_through_reset();
    search(Plain);

    finished = 1'b1;
  end

endmodule

module trimbench;

  localparam real ClockPeriod = 500.0;
  localparam int Parts = 11;
  localparam int ClockLimit = 4000;

  logic clk = 1'b0;
  int   failures[Parts];
  logic finished[Parts];

  always #(ClockPeriod / 2) clk = ~clk;

  // parts from the bottom of the range to the top
  trimbench_part #(.NAME("low_out"), .OFFSET(-0.045)) low_out (.clk, .failures(failures[0]), .finished(finished[0]));
  trimbench_part #(.NAME("low_edge"), .OFFSET(-0.037)) low_edge (.clk, .failures(failures[1]), .finished(finished[1]));
  trimbench_part #(.NAME("negative"), .OFFSET(-0.026)) negative (.clk, .failures(failures[2]), .finished(finished[2]));
  trimbench_part #(.NAME("ratio_high"), .RATIO_ERROR(0.015)) ratio_high (.clk, .failures(failures[3]), .finished(finished[3]));
  trimbench_part #(.NAME("both_low"), .OFFSET(-0.010), .RATIO_ERROR(-0.008)) both_low (.clk, .failures(failures[4]),
                                                                                        .finished(finished[4]));
  trimbench_part #(.NAME("minus_one"), .OFFSET(-0.001)) minus_one (.clk, .failures(failures[5]), .finished(finished[5]));
  trimbench_part #(.NAME("zero"), .OFFSET(0.001)) zero (.clk, .failures(failures[6]), .finished(finished[6]));
  trimbench_part #(.NAME("positive"), .OFFSET(0.013)) positive (.clk, .failures(failures[7]), .finished(finished[7]));
  trimbench_part #(.NAME("ten"), .OFFSET(0.025)) ten (.clk, .failures(failures[8]), .finished(finished[8]));
  trimbench_part #(.NAME("high_edge"), .OFFSET(0.037)) high_edge (.clk, .failures(failures[9]), .finished(finished[9]));
  trimbench_part #(.NAME("high_out"), .OFFSET(0.045)) high_out (.clk, .failures(failures[10]), .finished(finished[10]));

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
