module trimbench_early;

  initial begin
    $display("FAIL part: a bench that stops before its count");
    $finish;
  end

endmodule
