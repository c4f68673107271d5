// Testbench that prints two counts

module ctrl_count_tb;
  initial begin
    $display("progress line");
    $display("checks = 12");
    $display("failures = 3");
    $finish;
  end
endmodule
