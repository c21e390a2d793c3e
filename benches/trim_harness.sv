`timescale 1ns / 1ns

// The d_cosim shim stops on any step back in time longer than one tick, and ngspice steps back by
// fractions of a nanosecond when it rejects a time step, so both modules run on a 1 ns tick.

module trim_harness (
    input  logic clk,
    input  logic por_n,
    input  logic start,
    input  logic cmp_out,
    input  logic tester_preset,
    input  logic load_store,
    input  logic store4,
    input  logic store3,
    input  logic store2,
    input  logic store1,
    input  logic store0,
    output logic trim4,
    output logic trim3,
    output logic trim2,
    output logic trim1,
    output logic trim0,
    output logic preset,
    output logic done
);

  logic [4:0] search_code;
  logic [4:0] stored_code;
  logic       stored;
  logic       search_done;
  logic       search_preset;

  lgw_trim search (
      .clk(clk),
      .por_n(por_n),
      .start(start),
      .cmp_out(cmp_out),
      .trim(search_code),
      .preset(search_preset),
      .done(search_done)
  );

  // the store sits outside the macro on its own supply, so por_n never clears it
  // it is written on the clock after done, since done and the last bit change on one edge
  always_ff @(posedge clk) begin
    if (search_done) begin
      stored_code <= search_code;
      stored      <= 1'b1;
    end
  end

  initial stored = 1'b0;

  always_comb begin
    if (load_store) {trim4, trim3, trim2, trim1, trim0} = {store4, store3, store2, store1, store0};
    else if (stored) {trim4, trim3, trim2, trim1, trim0} = stored_code;
    else {trim4, trim3, trim2, trim1, trim0} = search_code;
  end

  assign preset = search_preset | tester_preset;
  assign done   = search_done;

endmodule
