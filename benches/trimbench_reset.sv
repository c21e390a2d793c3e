`timescale 1ns / 1ps

module trimbench_reset;

  localparam real ClockPeriod = 500.0;
  localparam int Outputs = 12;

  logic       clk;
  logic       por_n;
  logic       start;
  logic       target;
  logic       cmp_out;
  logic       ovcmp_out;
  logic [4:0] trim;
  logic [4:0] ovtrim;
  logic       preset;
  logic       done;
  logic [Outputs-1:0] unknown;
  logic       clock_on;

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

  // the clock is unknown until it starts
  initial clock_on = 1'b0;
  always begin
    wait (clock_on);
    #(ClockPeriod / 2) clk = 1'b0;
    #(ClockPeriod / 2) clk = 1'b1;
  end

  // outputs in the order trim[4:0], ovtrim[4:0], preset, done
  function automatic string output_name(input int index);
    string name;
    if (index >= 7) name = $sformatf("trim[%0d]", index - 7);
    else if (index >= 2) name = $sformatf("ovtrim[%0d]", index - 2);
    else if (index == 1) name = "preset";
    else name = "done";
    return name;
  endfunction

  task automatic check(input string step);
    logic [Outputs-1:0] levels = {trim, ovtrim, preset, done};
    for (int i = Outputs - 1; i >= 0; i--) begin
      if (levels[i] !== 1'b0 && levels[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN %0s: %0s is %b", step, output_name(i), levels[i]);
      end
    end
  endtask

  task automatic clocks(input int count, input string step);
    repeat (count) begin
      @(posedge clk);
      #1;
      check(step);
    end
  endtask

  initial begin
    unknown = '0;
    clk = 1'bx;
    por_n = 1'bx;
    start = 1'bx;
    target = 1'bx;
    cmp_out = 1'bx;
    ovcmp_out = 1'bx;

    // por_n low with every input unknown and no clock
    #(100.0);
    por_n = 1'b0;
    #(1.0);
    check("por_n low, every input unknown, no clock");

    // clock running, every other input still unknown
    clock_on = 1'b1;
    clocks(4, "por_n low, start, target and both comparators unknown");

    // every input driven, then reset released
    @(negedge clk);
    start = 1'b1;
    target = 1'b1;
    cmp_out = 1'b0;
    ovcmp_out = 1'b0;
    clocks(3, "por_n low, every input driven");
    @(negedge clk);
    start = 1'b0;
    target = 1'b0;
    cmp_out = 1'b1;
    ovcmp_out = 1'b1;
    por_n = 1'b1;
    clocks(8, "reset released, start low");

    // a whole brown-out search
    @(negedge clk);
    start = 1'b1;
    cmp_out = 1'b0;
    clocks(100, "brown-out search");

    // an overvoltage search, then por_n low in it as every input turns unknown
    @(negedge clk);
    start = 1'b0;
    target = 1'b1;
    clocks(2, "start low before the overvoltage search");
    @(negedge clk);
    start = 1'b1;
    clocks(45, "overvoltage search");
    #(ClockPeriod / 4);
    start = 1'bx;
    target = 1'bx;
    cmp_out = 1'bx;
    ovcmp_out = 1'bx;
    por_n = 1'b0;
    #(1.0);
    check("por_n low in a search, every input unknown");
    clocks(4, "por_n low after a search, every input unknown");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
