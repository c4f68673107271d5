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
  logic [2:0]  code_left;
  logic        code_phase;
  logic        code_accepted;
  logic [4:0]  code_shift;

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
  // Neither key is matched while the code bits of a trim command come in.
  assign key_next   = {key_shift[14:0], tdi};
  assign code_phase = (code_left != 3'd0);
  assign mode_match = !code_phase && (key_next == MODE_KEY);
  assign trim_match = !code_phase && (key_next == TRIM_KEY);
  assign normal     = ~(offset_en | loop_en | leak_en);

  // Synchronise power good
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n) pg_sync <= 2'b00;
    else          pg_sync <= {pg_sync[0], pg_out};
  end

  // Shift the key, clear on a match and through the code bits
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n)                                    key_shift <= '0;
    else if (mode_match || trim_match || code_phase) key_shift <= '0;
    else                                             key_shift <= key_next;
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
  // itself, so pg is required only with the vref pin. A refused command still
  // takes its six code bits.
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n) begin
      code_left     <= 3'd0;
      code_accepted <= 1'b0;
      code_shift    <= '0;
    end else if (trim_match) begin
      code_left     <= 3'd6;
      code_accepted <= normal && (ref_sel || pg_sync[1]);
    end else if (code_phase) begin
      code_left     <= code_left - 3'd1;
      code_shift    <= {code_shift[3:0], tdi};
    end
  end

  // Load the code in one step after its sixth bit
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n)                                trim <= TRIM_MID;
    else if (code_left == 3'd1 && code_accepted) trim <= {code_shift, tdi};
  end

endmodule
