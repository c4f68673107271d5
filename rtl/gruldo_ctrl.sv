// Gruldo test controller

module gruldo_ctrl (
  input  logic tck,
  input  logic tdi,
  input  logic rst_n,
  input  logic por_n,
  input  logic pg,
  output logic offset_en,
  output logic loop_en,
  output logic leak_en
);

  localparam logic [15:0] KEY = 16'hA5C3;

  logic        reset_n;
  logic [15:0] key_shift;
  logic [15:0] key_next;
  logic        key_match;
  logic [1:0]  pg_sync;
  logic        normal;

  // Combine resets
  assign reset_n = rst_n & por_n;

  // Compare the incoming key
  assign key_next  = {key_shift[14:0], tdi};
  assign key_match = (key_next == KEY);
  assign normal    = ~(offset_en | loop_en | leak_en);

  // Synchronise power good
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n) pg_sync <= 2'b00;
    else          pg_sync <= {pg_sync[0], pg};
  end

  // Shift the key, clear on a match
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n)       key_shift <= '0;
    else if (key_match) key_shift <= '0;
    else                key_shift <= key_next;
  end

  // Step the mode
  // A match in normal mode is dropped unless power good has passed the
  // synchroniser, so a tester cannot open the loop before the regulator is up.
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n) begin
      offset_en <= 1'b0;
      loop_en   <= 1'b0;
      leak_en   <= 1'b0;
    end else if (key_match && (!normal || pg_sync[1])) begin
      offset_en <= normal;
      loop_en   <= offset_en;
      leak_en   <= loop_en;
    end
  end

endmodule
