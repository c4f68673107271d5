// Gruldo test controller

module gruldo_ctrl (
  input  logic       tck,
  input  logic       tdi,
  input  logic       rst_n,
  input  logic       por_n,
  input  logic       pg,
  input  logic       ref_int,
  input  logic       ref_ready,
  output logic       pg_out,
  output logic       offset_en,
  output logic       loop_en,
  output logic       leak_en,
  output logic       ref_sel,
  output logic [5:0] trim
);

  localparam logic [15:0] MODE_KEY = 16'hA5C3;
  localparam logic [15:0] TRIM_KEY = 16'h4CEC;
  localparam logic [5:0]  TRIM_MID = 6'b100000;

  logic        reset_n;
  logic [15:0] key_shift;
  logic [15:0] key_next;
  logic        mode_match;
  logic        trim_match;
  logic [1:0]  pg_sync;
  logic        normal;
  logic        trim_allowed;
  logic        code_phase;
  logic        code_last;

  // Combine resets
  assign reset_n = rst_n & por_n;

  // Sample the reference strap
  // The latch is open while reset_n is low, so a supply dip samples the strap
  // again and a strap change after reset has no effect.
  always_latch begin
    if (!reset_n) ref_sel <= ref_int;
  end

  // Gate power good
  // With the internal reference selected, the comparator's threshold means
  // nothing until the reference is ready, so pg is held low until then.
  assign pg_out = pg & (ref_ready | ~ref_sel);

  // Compare the incoming key
  // The code bits of a trim command shift into the key register behind a
  // marker bit. While they come in, bits 15 to 7 of key_next stay zero, and
  // neither key, whose top nine bits are not all zero, can match.
  assign key_next   = {key_shift[14:0], tdi};
  assign mode_match = (key_next == MODE_KEY);
  assign trim_match = (key_next == TRIM_KEY);
  assign normal     = ~(offset_en | loop_en | leak_en);

  // Synchronise power good
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n) pg_sync <= 2'b00;
    else          pg_sync <= {pg_sync[0], pg_out};
  end

  // Shift the key, clear it on a match, and mark the start of the code bits
  // An accepted trim key leaves a marker in bit 0. When the marker reaches
  // bit 5, tdi carries the sixth code bit, and the register is cleared.
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n)                                   key_shift <= '0;
    else if (trim_match && trim_allowed)            key_shift <= 16'd1;
    else if (mode_match || trim_match || code_last) key_shift <= '0;
    else                                            key_shift <= key_next;
  end

  // Step the mode
  // A match in normal mode is dropped unless power good has passed the
  // synchroniser, so a tester cannot open the loop before the regulator is up.
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n) begin
      offset_en <= 1'b0;
      loop_en   <= 1'b0;
      leak_en   <= 1'b0;
    end else if (mode_match && (!normal || pg_sync[1])) begin
      offset_en <= normal;
      loop_en   <= offset_en;
      leak_en   <= loop_en;
    end
  end

  // Judge the trim command on the key's last edge
  // A trim is refused in every test mode, so each code is judged on a
  // regulating output. With the internal reference pg depends on the code
  // itself, so pg is required only with the vref pin. The code bits of a
  // refused command shift in as key bits, and six bits after a cleared
  // register cannot complete a key.
  assign trim_allowed = normal && (ref_sel || pg_sync[1]);
  assign code_last    = code_phase && key_shift[5];

  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n)                          code_phase <= 1'b0;
    else if (trim_match && trim_allowed)   code_phase <= 1'b1;
    else if (code_last)                    code_phase <= 1'b0;
  end

  // Load the code in one step with its sixth bit
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n)       trim <= TRIM_MID;
    else if (code_last) trim <= key_next[5:0];
  end

endmodule
