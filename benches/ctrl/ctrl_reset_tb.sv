// Gruldo controller reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic tck = 1'b0;
  logic tdi = 1'b0;
  logic rst_n = 1'b1;
  logic pg = 1'b0;
  logic por_n = 1'bx;
  wire  offset_en;
  wire  loop_en;
  wire  leak_en;

  int unknown = 0;

  gruldo_ctrl dut (
    .tck(tck),
    .tdi(tdi),
    .rst_n(rst_n),
    .por_n(por_n),
    .pg(pg),
    .offset_en(offset_en),
    .loop_en(loop_en),
    .leak_en(leak_en)
  );

  task automatic count_unknown(input logic value, input string name);
    if ($isunknown(value)) begin
      unknown++;
      $display("%s is %b", name, value);
    end
  endtask

  // Drop por_n from unknown, then release it with tck idle
  // A por_n declared low would give the asynchronous reset no edge.
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1 por_n = 1'b0;
    $display("por_n low at %t", $time);
    #999 por_n = 1'b1;
    $display("por_n high at %t", $time);
    #1000;
    $display("outputs at %t", $time);
    count_unknown(offset_en, "offset_en");
    count_unknown(loop_en, "loop_en");
    count_unknown(leak_en, "leak_en");
    $display("unknown = %0d", unknown);
    $finish;
  end

endmodule
