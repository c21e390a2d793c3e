`timescale 1ns / 1ps

module ov_trip_bench #(
    parameter PARAMETERS = "",
    parameter OV_PARAMETERS = "",
    parameter real RAIL = 1.8,
    parameter int CODE = 0,
    parameter real RAMP_START = 2.07,
    parameter real RAMP_END = 2.18
);

  localparam real StepTime = 10.0;
  localparam real RampRate = 1.0e-6;
  localparam real ExitBelow = 0.060;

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
  real        rising;
  real        exit;
  real        crossing;
  logic       rising_ramp;
  logic       falling_ramp;

  lgw_model #(.PARAMETERS(PARAMETERS), .OV_PARAMETERS(OV_PARAMETERS)) dut (.*);

  task automatic ramp(input real target, input real duration);
    real start = vdd;
    int  steps = int'(duration / StepTime);
    for (int i = 1; i <= steps; i++) begin
      #(StepTime);
      vdd = start + (target - start) * i / steps;
    end
  endtask

  // rail to the corner, then to the ramp's start with preset held, then up at 1 mV/us as on the
  // transistors, and back down at the same rate through the exit trip
  initial begin
    vdd          = 0.0;
    vref         = 0.600;
    en           = 1'b1;
    hyst_sel     = 1'b0;
    trim         = 5'b00000;
    ovtrim       = CODE[4:0];
    preset       = 1'b0;
    rising       = 0.0;
    exit         = 0.0;
    crossing     = 0.0;
    rising_ramp  = 1'b0;
    falling_ramp = 1'b0;

    ramp(RAIL, 10_000.0);
    #(39_500.0);
    preset = 1'b1;
    #(500.0);
    ramp(RAMP_START, 1000.0);
    #(2000.0);
    // A code whose trip lies below the ramp reads over as soon as preset falls, at the ramp's
    // start value, so that crossing is refused rather than taken as a trip.
    rising_ramp = 1'b1;
    preset      = 1'b0;
    ramp(RAMP_END, (RAMP_END - RAMP_START) / RampRate);
    rising_ramp = 1'b0;
    #(StepTime);
    if (crossing != 0.0 && crossing < RAMP_START + StepTime * RampRate / 2)
      $fatal(1, "ov_trip_bench: the comparator read over at the ramp's start of %.4f V", RAMP_START);
    if (rising == 0.0) $fatal(1, "ov_trip_bench: ov never rose on the ramp");

    falling_ramp = 1'b1;
    ramp(RAMP_START - ExitBelow, (RAMP_END - RAMP_START + ExitBelow) / RampRate);
    falling_ramp = 1'b0;
    #(StepTime);
    if (exit == 0.0) $fatal(1, "ov_trip_bench: ov never fell on the way back");
    $display("ov_rising_trip_v = %.6f", rising);
    $display("ov_exit_trip_v = %.6f", exit);
    $finish;
  end

  // the second deglitch is cleared to not over, so ov never pulses at power-up or under preset
  always @(posedge ov) begin
    if (!rising_ramp && !falling_ramp) $fatal(1, "ov_trip_bench: ov rose at %.4f V before the ramp", vdd);
    if (rising_ramp && rising == 0.0) rising = vdd;
  end
  always @(negedge ov) if (falling_ramp && exit == 0.0) exit = vdd;
  always @(negedge ovcmp_out) if (rising_ramp && crossing == 0.0) crossing = vdd;

endmodule
