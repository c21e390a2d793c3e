`timescale 1ns / 1ns

// The d_cosim shim stops on any step back in time longer than one tick, and ngspice steps back by
// fractions of a nanosecond when it rejects a time step, so both modules run on a 1 ns tick.
// The shim maps the ports in the order written here onto the element's input and output vectors.

module trim_harness (
    input  logic clk,
    input  logic por_n,
    input  logic start,
    input  logic target,
    input  logic cmp_out,
    input  logic ovcmp_out,
    input  logic tester_preset,
    input  logic load_store,
    input  logic store4,
    input  logic store3,
    input  logic store2,
    input  logic store1,
    input  logic store0,
    input  logic ovstore4,
    input  logic ovstore3,
    input  logic ovstore2,
    input  logic ovstore1,
    input  logic ovstore0,
    output logic trim4,
    output logic trim3,
    output logic trim2,
    output logic trim1,
    output logic trim0,
    output logic ovtrim4,
    output logic ovtrim3,
    output logic ovtrim2,
    output logic ovtrim1,
    output logic ovtrim0,
    output logic preset,
    output logic done
);

  logic [4:0] search_code;
  logic [4:0] search_ovcode;
  logic [4:0] stored_code;
  logic [4:0] stored_ovcode;
  logic       stored;
  logic       ovstored;
  logic       search_done;
  logic       done_before;
  logic       search_preset;

  lgw_trim search (
      .clk(clk),
      .por_n(por_n),
      .start(start),
      .target(target),
      .cmp_out(cmp_out),
      .ovcmp_out(ovcmp_out),
      .trim(search_code),
      .ovtrim(search_ovcode),
      .preset(search_preset),
      .done(search_done)
  );

  // The store sits outside the macro on its own supply, so por_n never clears it. It takes the
  // code of the target that the tester holds, once, on the clock after done rises, since done and
  // the last bit change on one edge. A store written on every clock of done would take a code that
  // por_n had cleared whenever the tester turned to the other target before the next search.
  always_ff @(posedge clk) begin
    done_before <= search_done;
    if (search_done && !done_before) begin
      if (target) begin
        stored_ovcode <= search_ovcode;
        ovstored      <= 1'b1;
      end else begin
        stored_code <= search_code;
        stored      <= 1'b1;
      end
    end
  end

  initial begin
    stored      = 1'b0;
    ovstored    = 1'b0;
    done_before = 1'b0;
  end

  always_comb begin
    if (load_store) {trim4, trim3, trim2, trim1, trim0} = {store4, store3, store2, store1, store0};
    else if (stored) {trim4, trim3, trim2, trim1, trim0} = stored_code;
    else {trim4, trim3, trim2, trim1, trim0} = search_code;

    if (load_store) {ovtrim4, ovtrim3, ovtrim2, ovtrim1, ovtrim0} = {ovstore4, ovstore3, ovstore2, ovstore1, ovstore0};
    else if (ovstored) {ovtrim4, ovtrim3, ovtrim2, ovtrim1, ovtrim0} = stored_ovcode;
    else {ovtrim4, ovtrim3, ovtrim2, ovtrim1, ovtrim0} = search_ovcode;
  end

  assign preset = search_preset | tester_preset;
  assign done   = search_done;

endmodule
