`timescale 1ns / 1ps

module spread_bench #(
    parameter PARAMETERS = "",
    parameter int PARTS = 1000,
    parameter int SEED = 1,
    parameter real OFFSET_SIGMA = 0.0055
);

  localparam real ClockPeriod = 500.0;
  localparam real TestRail = 1.50;
  localparam int SearchClocks = 120;

  real        vdd;
  real        vref;
  logic       en;
  logic       hyst_sel;
  logic [4:0] trim;
  logic       preset;
  logic       cmp_out;
  logic       ovcmp_out;
  logic       ov;
  logic       rst_n;
  logic       por_n;
  logic       clk;
  logic       tester_por_n;
  logic       start;
  logic       done;
  logic [4:0] code;
  logic [4:0] ovcode;
  int         seed;
  int         missing;
  real        nominal_offset;
  real        untrimmed;
  real        trimmed;

  lgw_model #(.PARAMETERS(PARAMETERS)) part (
      .vdd(vdd), .vref(vref), .en(en), .hyst_sel(hyst_sel), .trim(code), .ovtrim(ovcode), .preset(preset),
      .cmp_out(cmp_out), .ovcmp_out(ovcmp_out), .ov(ov), .rst_n(rst_n), .por_n(por_n));

  lgw_trim search (
      .clk(clk), .por_n(tester_por_n), .start(start), .target(1'b0), .cmp_out(cmp_out), .ovcmp_out(ovcmp_out),
      .trim(code), .ovtrim(ovcode), .preset(preset), .done(done));

  initial clk = 1'b0;
  always #(ClockPeriod / 2) clk = ~clk;

  // one part after another, each with its own offset, trimmed at the forced 1.50 V
  initial begin
    vdd          = TestRail;
    vref         = 0.600;
    en           = 1'b1;
    hyst_sel     = 1'b0;
    start        = 1'b0;
    tester_por_n = 1'b0;
    seed         = SEED;
    missing      = 0;
    #1;
    nominal_offset = part.offset;
    $display("part,offset_mv,untrimmed_v,code,trimmed_v");

    for (int index = 0; index < PARTS; index++) begin
      part.offset = nominal_offset + OFFSET_SIGMA * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
      tester_por_n = 1'b0;
      repeat (2) @(negedge clk);
      tester_por_n = 1'b1;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      fork
        begin : watch
          repeat (SearchClocks) @(posedge clk);
          missing++;
        end
        begin
          @(posedge done);
          disable watch;
        end
      join_any
      disable fork;

      // done and the last bit change on one edge, so the code is read half a clock later
      @(negedge clk);
      untrimmed = part.falling_trip(5'b00000, vref);
      trimmed = part.falling_trip(code, vref);
      $display("%0d,%.4f,%.6f,%0d,%.6f", index, part.offset * 1000, untrimmed, $signed(code), trimmed);
    end

    $display("missing_done = %0d", missing);
    $finish;
  end

endmodule
