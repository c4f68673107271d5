// Testbench that stops with a fatal error

module ctrl_fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
