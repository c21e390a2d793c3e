`timescale 1ns / 1ps

module trip_bench #(
    parameter PARAMETERS = "",
    parameter real RAIL = 1.8,
    parameter int CODE = 0,
    parameter real RAMP_START = 1.53,
    parameter real RAMP_END = 1.44
);

  localparam real StepTime = 10.0;
  localparam real FallRate = 1.0e-6;

  real        vdd;
  real        vref;
  logic       en;
  logic       hyst_sel;
  logic [4:0] trim;
  logic [4:0] ovtrim;
  logic       preset;
  logic       cmp_out;
  logic       ovcmp_out;
  logic       ov;
  logic       rst_n;
  logic       por_n;
  real        trip;
  real        crossing;
  logic       ramping;

  lgw_model #(.PARAMETERS(PARAMETERS)) dut (.*);

  task automatic ramp(input real target, input real duration);
    real start = vdd;
    int  steps = int'(duration / StepTime);
    for (int i = 1; i <= steps; i++) begin
      #(StepTime);
      vdd = start + (target - start) * i / steps;
    end
  endtask

  // rail to the corner, then to the ramp's start with preset held, then down at 1 mV/us as on the transistors
  initial begin
    vdd      = 0.0;
    vref     = 0.600;
    en       = 1'b1;
    hyst_sel = 1'b0;
    trim     = CODE[4:0];
    ovtrim   = 5'b00000;
    preset   = 1'b0;
    trip     = 0.0;
    crossing = 0.0;
    ramping  = 1'b0;

    ramp(RAIL, 10_000.0);
    #(39_500.0);
    preset = 1'b1;
    #(500.0);
    ramp(RAMP_START, 1000.0);
    #(2000.0);
    // A code whose trip lies above the ramp reads bad as soon as preset falls, at the ramp's
    // start value, so that crossing is refused rather than taken as a trip.
    ramping = 1'b1;
    preset  = 1'b0;
    ramp(RAMP_END, (RAMP_START - RAMP_END) / FallRate);
    ramping = 1'b0;
    #(StepTime);
    if (crossing >= RAMP_START) $fatal(1, "trip_bench: the comparator read bad at the ramp's start of %.4f V", RAMP_START);
    if (trip == 0.0) $fatal(1, "trip_bench: rst_n never fell on the ramp");
    $display("falling_trip_v = %.6f", trip);
    $display("por_n = %0d", por_n);
    $finish;
  end

  always @(negedge rst_n) if ($realtime > 53_000.0 && trip == 0.0) trip = vdd;
  always @(negedge cmp_out) if (ramping && crossing == 0.0) crossing = vdd;

endmodule
