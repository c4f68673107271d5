// Gruldo controller testbench

`timescale 1ns / 1ps

module ctrl_tb;

  localparam logic [15:0] MODE_KEY = 16'hA5C3;
  localparam logic [15:0] TRIM_KEY = 16'h4CEC;
  localparam logic [5:0] TRIM_MID = 6'b100000;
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
  logic ref_int = 1'b0;
  wire  por_n;
  wire  pg;
  wire  pg_comparator;
  wire  ref_ready;
  wire  offset_en;
  wire  loop_en;
  wire  leak_en;
  wire  ref_sel;
  wire  [5:0] trim;

  int checks = 0;
  int failures = 0;

  gruldo_ctrl dut (
    .tck(tck),
    .tdi(tdi),
    .rst_n(rst_n),
    .por_n(por_n),
    .pg(pg_comparator),
    .ref_int(ref_int),
    .ref_ready(ref_ready),
    .pg_out(pg),
    .offset_en(offset_en),
    .loop_en(loop_en),
    .leak_en(leak_en),
    .ref_sel(ref_sel),
    .trim(trim)
  );

  gruldo_regulator_model regulator (
    .supply_on(supply_on),
    .offset_en(offset_en),
    .loop_en(loop_en),
    .leak_en(leak_en),
    .ref_sel(ref_sel),
    .trim(trim),
    .por_n(por_n),
    .pg(pg_comparator),
    .ref_ready(ref_ready)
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
      $display("%t FAIL %s, controller in %s, trim %b, ref_sel %b, pg %b", $time, what,
               mode_name({offset_en, loop_en, leak_en}), trim, ref_sel, pg);
    end
  endtask

  task automatic expect_mode(input logic [2:0] enables, input string what);
    check({offset_en, loop_en, leak_en} === enables,
          $sformatf("%s, expected %s", what, mode_name(enables)));
  endtask

  task automatic expect_trim(input logic [5:0] code, input string what);
    check(trim === code, $sformatf("%s, expected code %b", what, code));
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
  // The zeros end any partial match, and no window of zeros followed by the
  // start of either key matches a key.
  task automatic send_word(input logic [15:0] word);
    shift_bits(16'h0000, 16);
    shift_bits(word, 16);
    #(TCK_PERIOD_NS);
  endtask

  // Send leading bits, a 16-bit key and six code bits
  // The code must stay as it was until the sixth bit, then take the new code
  // if the command loads.
  task automatic send_command_after(input logic [15:0] prefix, input int prefix_count,
                                    input logic [15:0] key, input logic [5:0] code,
                                    input bit loads, input string what);
    logic [5:0] previous;
    logic [2:0] enables;
    string outcome;
    outcome = loads ? "loaded" : "refused";
    previous = trim;
    enables = {offset_en, loop_en, leak_en};
    shift_bits(prefix, prefix_count);
    shift_bits(key, 16);
    for (int bit_index = 5; bit_index > 0; bit_index--) begin
      shift_bits(code >> bit_index, 1);
      check(trim === previous, $sformatf("%s, code %b not loaded before its sixth bit", what, code));
    end
    shift_bits(code, 1);
    #(TCK_PERIOD_NS);
    check(trim === (loads ? code : previous),
          $sformatf("%s, code %b %s", what, code, outcome));
    expect_mode(enables, $sformatf("%s, mode unchanged", what));
  endtask

  task automatic send_command(input logic [15:0] key, input logic [5:0] code, input bit loads,
                              input string what);
    send_command_after(16'h0000, 16, key, code, loads, what);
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
    repeat (steps) send_word(MODE_KEY);
  endtask

  task automatic return_to_normal();
    for (int keys = 0; keys < 4 && {offset_en, loop_en, leak_en} !== NORMAL; keys++)
      send_word(MODE_KEY);
    expect_mode(NORMAL, "keys back to normal");
    wait_pg(1'b1, "pg high again in normal mode");
  endtask

  // Reset by rst_n, or by a supply dip that drops por_n
  task automatic apply_reset(input bit by_por, input string mode);
    if (by_por) begin
      supply_on = 1'b0;
      wait_por(1'b0, $sformatf("por_n falls in a supply dip from %s", mode));
      expect_mode(NORMAL, $sformatf("por_n low from %s", mode));
      expect_trim(TRIM_MID, $sformatf("por_n low from %s", mode));
      #(TCK_PERIOD_NS * 10) supply_on = 1'b1;
      wait_por(1'b1, "por_n rises after the dip");
      expect_mode(NORMAL, $sformatf("por_n released from %s", mode));
      expect_trim(TRIM_MID, $sformatf("por_n released from %s", mode));
    end else begin
      rst_n = 1'b0;
      #(TCK_PERIOD_NS);
      expect_mode(NORMAL, $sformatf("rst_n low from %s", mode));
      expect_trim(TRIM_MID, $sformatf("rst_n low from %s", mode));
      rst_n = 1'b1;
      #(TCK_PERIOD_NS);
      expect_mode(NORMAL, $sformatf("rst_n released from %s", mode));
      expect_trim(TRIM_MID, $sformatf("rst_n released from %s", mode));
    end
  endtask

  logic [15:0] wrong_keys [5] = '{
    16'h25C3,  // first bit flipped
    16'hA5C2,  // last bit flipped
    16'hC3A5,  // bytes swapped
    16'h4B86,  // shifted by one bit, early
    16'h52E1   // shifted by one bit, late
  };
  // The trim key starts and ends with a zero, so after the leading zeros a key
  // shifted early still holds it, and so does one shifted late when a zero
  // follows. Only the late shift is sent, before a code that starts with a one.
  logic [15:0] wrong_trim_keys [5] = '{
    16'hCCEC,  // first bit flipped
    16'h4CED,  // last bit flipped
    16'hEC4C,  // bytes swapped
    16'h4D6C,  // middle pair swapped
    16'h2676   // shifted by one bit, late
  };
  logic [2:0] mode_order [4] = '{NORMAL, OFFSET, LOOP, LEAKAGE};

  // Codes with both end codes and codes that a reversed bit order changes
  logic [5:0] trim_codes [5] = '{6'b000000, 6'b111111, 6'b110100, 6'b000011, 6'b011010};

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
    expect_trim(TRIM_MID, "after power-on reset");
    check(ref_sel === 1'b0, "ref_sel low after power-on reset with ref_int low");
    check(pg === 1'b0, "pg still low as por_n rises");

    $display("key with pg low");
    send_word(MODE_KEY);
    check(pg === 1'b0, "pg low through the key");
    expect_mode(NORMAL, "key with pg low");
    wait_pg(1'b1, "pg rises after start-up");

    // Hold pg low, then raise it two edges before the key ends
    $display("pg rising late in the key");
    force pg_comparator = 1'b0;
    shift_bits(16'h0000, 16);
    shift_bits(MODE_KEY >> 2, 14);
    force pg_comparator = 1'b1;
    shift_bits(MODE_KEY, 2);
    #(TCK_PERIOD_NS);
    expect_mode(NORMAL, "key with pg high for its last two edges only");
    release pg_comparator;

    $display("wrong and shifted keys with pg high");
    foreach (wrong_keys[index]) begin
      send_word(wrong_keys[index]);
      expect_mode(NORMAL, $sformatf("key %h", wrong_keys[index]));
    end

    $display("mode order");
    send_word(MODE_KEY);
    expect_mode(OFFSET, "first key with pg high");
    shift_bits(MODE_KEY, 15);
    expect_mode(OFFSET, "key one bit short straight after a match");
    wait_pg(1'b0, "pg falls in offset mode");
    send_word(wrong_keys[0]);
    expect_mode(OFFSET, "wrong key in offset mode");
    send_word(MODE_KEY);
    expect_mode(LOOP, "second key, pg low");
    send_word(MODE_KEY);
    expect_mode(LEAKAGE, "third key");
    wait_pg(1'b0, "pg falls in leakage mode");
    send_word(MODE_KEY);
    expect_mode(NORMAL, "fourth key, pg low");
    wait_pg(1'b1, "pg rises again after leakage mode");

    $display("trim codes with pg high");
    foreach (trim_codes[index])
      send_command(TRIM_KEY, trim_codes[index], 1, "trim command in normal mode");

    $display("wrong and shifted trim keys");
    foreach (wrong_trim_keys[index])
      send_command(wrong_trim_keys[index], 6'b110101, 0, $sformatf("trim key %h", wrong_trim_keys[index]));

    // Follow the code with the rest of a key, which must not complete it
    $display("code bits are no part of a key");
    send_command(TRIM_KEY, MODE_KEY[15:10], 1, "code of the mode key's first six bits");
    shift_bits(MODE_KEY, 10);
    #(TCK_PERIOD_NS);
    expect_mode(NORMAL, "rest of the mode key after the code");
    send_command(TRIM_KEY, TRIM_KEY[15:10], 1, "code of the trim key's first six bits");
    shift_bits(TRIM_KEY, 10);
    shift_bits(6'b101010, 6);
    #(TCK_PERIOD_NS);
    expect_trim(TRIM_KEY[15:10], "rest of the trim key and six bits after the code");

    // Cut one key short and send the other
    $display("keys cut short");
    for (int cut = 1; cut < 16; cut++) begin
      send_command_after(MODE_KEY >> (16 - cut), cut, TRIM_KEY, 6'(cut), 1,
                         $sformatf("trim command after %0d bits of the mode key", cut));
      shift_bits(16'h0000, 16);
      shift_bits(TRIM_KEY >> (16 - cut), cut);
      shift_bits(MODE_KEY, 16);
      #(TCK_PERIOD_NS);
      expect_mode(OFFSET, $sformatf("mode key after %0d bits of the trim key", cut));
      shift_bits(6'b111111, 6);
      #(TCK_PERIOD_NS);
      expect_trim(6'(cut), $sformatf("mode key after %0d bits of the trim key", cut));
      return_to_normal();
    end

    $display("trim command with pg low and the vref pin");
    force pg_comparator = 1'b0;
    #(TCK_PERIOD_NS * 3);
    send_command(TRIM_KEY, 6'b001011, 0, "pg low with the vref pin");
    release pg_comparator;

    // Force pg high, so only the mode refuses the command
    $display("trim commands in test modes");
    send_command(TRIM_KEY, 6'b011010, 1, "code before the test modes");
    for (int steps = 1; steps < 4; steps++) begin
      mode = mode_name(mode_order[steps]);
      force pg_comparator = 1'b1;
      send_word(MODE_KEY);
      expect_mode(mode_order[steps], $sformatf("key into %s", mode));
      expect_trim(6'b011010, $sformatf("code kept into %s", mode));
      send_command(TRIM_KEY, 6'b100101, 0, $sformatf("trim command in %s, pg high", mode));
      release pg_comparator;
    end
    send_word(MODE_KEY);
    expect_mode(NORMAL, "back to normal");
    expect_trim(6'b011010, "code kept back in normal");
    wait_pg(1'b1, "pg high again after the test modes");

    $display("resets from every mode");
    for (int by_por = 0; by_por < 2; by_por++) begin
      foreach (mode_order[steps]) begin
        mode = mode_name(mode_order[steps]);
        $display("%s from %s", by_por ? "por_n" : "rst_n", mode);
        wait_pg(1'b1, "pg high before the trim command");
        send_command(TRIM_KEY, trim_codes[steps], 1, $sformatf("code before %s", mode));
        enter_mode(steps);
        expect_mode(mode_order[steps], "entering the mode");
        shift_bits(16'h0000, 16);
        shift_bits(MODE_KEY >> 8, 8);
        apply_reset(by_por, mode);

        // Finish the key that the reset cut, then send a whole one
        wait_pg(1'b1, "pg high after the reset");
        shift_bits(MODE_KEY, 8);
        #(TCK_PERIOD_NS);
        expect_mode(NORMAL, $sformatf("half key after reset from %s", mode));
        send_word(MODE_KEY);
        expect_mode(OFFSET, $sformatf("first key after reset from %s", mode));
        return_to_normal();
      end
    end

    // Open the latch with rst_n and move the strap
    $display("reference strap");
    ref_int = 1'b1;
    #(TCK_PERIOD_NS);
    check(ref_sel === 1'b0, "ref_sel holds while ref_int rises after reset");
    rst_n = 1'b0;
    #(TCK_PERIOD_NS);
    check(ref_sel === 1'b1, "ref_sel follows ref_int high with rst_n low");
    ref_int = 1'b0;
    #(TCK_PERIOD_NS);
    check(ref_sel === 1'b0, "ref_sel follows ref_int low with rst_n low");
    ref_int = 1'b1;
    #(TCK_PERIOD_NS) rst_n = 1'b1;
    #(TCK_PERIOD_NS);
    check(ref_sel === 1'b1, "ref_sel keeps ref_int high after rst_n rises");
    ref_int = 1'b0;
    #(TCK_PERIOD_NS);
    check(ref_sel === 1'b1, "ref_sel holds while ref_int falls after reset");

    // Sample the strap again in a supply dip, the vref pin left open
    $display("internal reference with the vref pin open");
    regulator.vref_pin_open = 1'b1;
    ref_int = 1'b1;
    apply_reset(1, "normal with the internal reference");
    check(ref_sel === 1'b1, "ref_sel high after the dip with ref_int high");
    check(pg === 1'b0, "pg low as por_n rises");
    #(TCK_PERIOD_NS * 5);
    check(pg_comparator === 1'b1 && ref_ready === 1'b0, "comparator high on the unready reference");
    check(pg === 1'b0, "pg held low until the internal reference is ready");
    send_command(TRIM_KEY, 6'b101101, 1, "internal reference, pg low");
    check(pg === 1'b0, "pg still low after the command");
    wait_pg(1'b1, "pg rises on the internal reference");
    send_word(MODE_KEY);
    expect_mode(OFFSET, "key with the internal reference");
    send_command(TRIM_KEY, 6'b010010, 0, "trim command in offset mode, internal reference");
    return_to_normal();
    expect_trim(6'b101101, "code kept through the test modes, internal reference");

    $display("vref pin open and selected");
    ref_int = 1'b0;
    apply_reset(1, "normal on the internal reference");
    check(ref_sel === 1'b0, "ref_sel low after the dip with ref_int low");
    #(TCK_PERIOD_NS * 200);
    check(pg === 1'b0, "pg stays low with the vref pin open and selected");
    send_command(TRIM_KEY, 6'b101101, 0, "vref pin open and selected, pg low");
    regulator.vref_pin_open = 1'b0;
    wait_pg(1'b1, "pg rises once the vref pin is driven");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
