// Gruldo controller reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic tck = 1'b0;
  logic tdi = 1'b0;
  logic rst_n = 1'b1;
  logic pg = 1'b0;
  logic ref_ready = 1'b0;
  logic por_n = 1'bx;
  wire  [1:0] offset_en;
  wire  [1:0] loop_en;
  wire  [1:0] leak_en;
  wire  [1:0] ref_sel;
  wire  [1:0] pg_out;
  wire  [5:0] trim [2];

  int unknown = 0;

  // Build one controller with the strap low and one with it high
  for (genvar strap = 0; strap < 2; strap++) begin : controller
    gruldo_ctrl dut (
      .tck(tck),
      .tdi(tdi),
      .rst_n(rst_n),
      .por_n(por_n),
      .pg(pg),
      .ref_int(strap[0]),
      .ref_ready(ref_ready),
      .pg_out(pg_out[strap]),
      .offset_en(offset_en[strap]),
      .loop_en(loop_en[strap]),
      .leak_en(leak_en[strap]),
      .ref_sel(ref_sel[strap]),
      .trim(trim[strap])
    );
  end

  task automatic count_unknown(input logic [5:0] value, input string name);
    if ($isunknown(value)) begin
      unknown++;
      $display("%s is %0b", name, value);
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
    for (int strap = 0; strap < 2; strap++) begin
      count_unknown(offset_en[strap], $sformatf("offset_en, ref_int %0d", strap));
      count_unknown(loop_en[strap], $sformatf("loop_en, ref_int %0d", strap));
      count_unknown(leak_en[strap], $sformatf("leak_en, ref_int %0d", strap));
      count_unknown(ref_sel[strap], $sformatf("ref_sel, ref_int %0d", strap));
      count_unknown(pg_out[strap], $sformatf("pg_out, ref_int %0d", strap));
      count_unknown(trim[strap], $sformatf("trim, ref_int %0d", strap));
    end
    $display("unknown = %0d", unknown);
    $finish;
  end

endmodule
