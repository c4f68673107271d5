// Gruldo controller testbench

`timescale 1ns / 1ps

module ctrl_tb;

  localparam logic [15:0] KEY = 16'hA5C3;
  localparam real TCK_PERIOD_NS = 100.0;
  localparam int WAIT_LIMIT = 1000;

  localparam logic [2:0] NORMAL = 3'b000;
  localparam logic [2:0] OFFSET = 3'b100;
  localparam logic [2:0] LOOP = 3'b010;
  localparam logic [2:0] LEAKAGE = 3'b001;

  logic tck = 1'b0;
  logic tdi = 1'b0;
  logic rst_n = 1'b1;
  logic supply_on = 1'b0;
  wire  por_n;
  wire  pg;
  wire  offset_en;
  wire  loop_en;
  wire  leak_en;

  int checks = 0;
  int failures = 0;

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

  gruldo_regulator_model regulator (
    .supply_on(supply_on),
    .offset_en(offset_en),
    .loop_en(loop_en),
    .leak_en(leak_en),
    .por_n(por_n),
    .pg(pg)
  );

  function automatic string mode_name(input logic [2:0] enables);
    case (enables)
      NORMAL:  return "normal";
      OFFSET:  return "offset";
      LOOP:    return "loop gain";
      LEAKAGE: return "leakage";
      default: return $sformatf("enables %b", enables);
    endcase
  endfunction

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("%t FAIL %s, controller in %s, pg %b", $time, what,
               mode_name({offset_en, loop_en, leak_en}), pg);
    end
  endtask

  task automatic expect_mode(input logic [2:0] enables, input string what);
    check({offset_en, loop_en, leak_en} === enables,
          $sformatf("%s, expected %s", what, mode_name(enables)));
  endtask

  // Shift bits MSB first, each set up on the falling edge of tck
  task automatic shift_bits(input logic [15:0] word, input int count);
    for (int bit_index = count - 1; bit_index >= 0; bit_index--) begin
      tdi = word[bit_index];
      #(TCK_PERIOD_NS / 2) tck = 1'b1;
      #(TCK_PERIOD_NS / 2) tck = 1'b0;
    end
    tdi = 1'b0;
  endtask

  // Send a word after 16 zeros, then leave tck idle
  // The zeros end any partial match, and KEY starts with a one, so no window
  // that overlaps them can match.
  task automatic send_word(input logic [15:0] word);
    shift_bits(16'h0000, 16);
    shift_bits(word, 16);
    #(TCK_PERIOD_NS);
  endtask

  // Wait a bounded number of tck periods for pg or por_n
  task automatic wait_pg(input logic level, input string what);
    for (int steps = 0; pg !== level && steps < WAIT_LIMIT; steps++) #(TCK_PERIOD_NS);
    check(pg === level, what);
  endtask

  task automatic wait_por(input logic level, input string what);
    for (int steps = 0; por_n !== level && steps < WAIT_LIMIT; steps++) #(TCK_PERIOD_NS);
    check(por_n === level, what);
  endtask

  task automatic enter_mode(input int steps);
    wait_pg(1'b1, "pg high before the first key");
    repeat (steps) send_word(KEY);
  endtask

  task automatic return_to_normal();
    for (int keys = 0; keys < 4 && {offset_en, loop_en, leak_en} !== NORMAL; keys++)
      send_word(KEY);
    expect_mode(NORMAL, "keys back to normal");
    wait_pg(1'b1, "pg high again in normal mode");
  endtask

  // Reset by rst_n, or by a supply dip that drops por_n
  task automatic apply_reset(input bit by_por, input string mode);
    if (by_por) begin
      supply_on = 1'b0;
      wait_por(1'b0, $sformatf("por_n falls in a supply dip from %s", mode));
      expect_mode(NORMAL, $sformatf("por_n low from %s", mode));
      #(TCK_PERIOD_NS * 10) supply_on = 1'b1;
      wait_por(1'b1, "por_n rises after the dip");
      expect_mode(NORMAL, $sformatf("por_n released from %s", mode));
    end else begin
      rst_n = 1'b0;
      #(TCK_PERIOD_NS);
      expect_mode(NORMAL, $sformatf("rst_n low from %s", mode));
      rst_n = 1'b1;
      #(TCK_PERIOD_NS);
      expect_mode(NORMAL, $sformatf("rst_n released from %s", mode));
    end
  endtask

  logic [15:0] wrong_keys [5] = '{
    16'h25C3,  // first bit flipped
    16'hA5C2,  // last bit flipped
    16'hC3A5,  // bytes swapped
    16'h4B86,  // shifted by one bit, early
    16'h52E1   // shifted by one bit, late
  };
  logic [2:0] mode_order [4] = '{NORMAL, OFFSET, LOOP, LEAKAGE};

  // Stop a bench that hangs
  initial begin
    #5ms;
    $display("time-out after 5 ms");
    $fatal(1, "time-out");
  end

  string mode;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    $display("power-up with rst_n high and tck idle");
    supply_on = 1'b1;
    wait_por(1'b1, "por_n rises after power-up");
    expect_mode(NORMAL, "after power-on reset");
    check(pg === 1'b0, "pg still low as por_n rises");

    $display("key with pg low");
    send_word(KEY);
    check(pg === 1'b0, "pg low through the key");
    expect_mode(NORMAL, "key with pg low");
    wait_pg(1'b1, "pg rises after start-up");

    // Hold pg low, then raise it two edges before the key ends
    $display("pg rising late in the key");
    force pg = 1'b0;
    shift_bits(16'h0000, 16);
    shift_bits(KEY >> 2, 14);
    force pg = 1'b1;
    shift_bits(KEY, 2);
    #(TCK_PERIOD_NS);
    expect_mode(NORMAL, "key with pg high for its last two edges only");
    release pg;

    $display("wrong and shifted keys with pg high");
    foreach (wrong_keys[index]) begin
      send_word(wrong_keys[index]);
      expect_mode(NORMAL, $sformatf("key %h", wrong_keys[index]));
    end

    $display("mode order");
    send_word(KEY);
    expect_mode(OFFSET, "first key with pg high");
    shift_bits(KEY, 15);
    expect_mode(OFFSET, "key one bit short straight after a match");
    wait_pg(1'b0, "pg falls in offset mode");
    send_word(wrong_keys[0]);
    expect_mode(OFFSET, "wrong key in offset mode");
    send_word(KEY);
    expect_mode(LOOP, "second key, pg low");
    send_word(KEY);
    expect_mode(LEAKAGE, "third key");
    wait_pg(1'b0, "pg falls in leakage mode");
    send_word(KEY);
    expect_mode(NORMAL, "fourth key, pg low");
    wait_pg(1'b1, "pg rises again after leakage mode");

    $display("resets from every mode");
    for (int by_por = 0; by_por < 2; by_por++) begin
      foreach (mode_order[steps]) begin
        mode = mode_name(mode_order[steps]);
        $display("%s from %s", by_por ? "por_n" : "rst_n", mode);
        enter_mode(steps);
        expect_mode(mode_order[steps], "entering the mode");
        shift_bits(16'h0000, 16);
        shift_bits(KEY >> 8, 8);
        apply_reset(by_por, mode);

        // Finish the key that the reset cut, then send a whole one
        wait_pg(1'b1, "pg high after the reset");
        shift_bits(KEY, 8);
        #(TCK_PERIOD_NS);
        expect_mode(NORMAL, $sformatf("half key after reset from %s", mode));
        send_word(KEY);
        expect_mode(OFFSET, $sformatf("first key after reset from %s", mode));
        return_to_normal();
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
