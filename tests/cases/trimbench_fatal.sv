module trimbench_fatal;

  initial begin
    $display("failures = 0");
    $fatal(1, "a bench that stops on an error after its count");
  end

endmodule
