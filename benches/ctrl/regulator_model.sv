// Gruldo regulator, behavioural

`timescale 1ns / 1ps

module gruldo_regulator_model (
  input  logic supply_on,
  input  logic offset_en,
  input  logic loop_en,
  input  logic leak_en,
  output logic por_n,
  output logic pg
);

  localparam real STEP_NS = 10.0;
  localparam real POR_DELAY_NS = 4000.0;
  localparam real VREF = 0.600;
  localparam real VOUT_TARGET = 1.200;
  localparam real PG_RISE = 1.14;
  localparam real PG_FALL = 1.00;
  localparam real START_SLEW = 0.1e-3;
  localparam real SERVO_SLEW = 1.0e-3;
  localparam real LOAD_SLEW = 0.5e-3;
  localparam real OFFSET_TAU_NS = 500.0;

  real vout = 0.0;
  real por_timer_ns = 0.0;

  function automatic real approach(input real from, input real target, input real limit);
    if (target > from + limit) return from + limit;
    if (target < from - limit) return from - limit;
    return target;
  endfunction

  // Start the bias
  // por_n starts unknown and falls 1 ns later, so the controller's
  // asynchronous reset sees an edge as it would while vin ramps.
  initial begin
    pg = 1'b0;
    por_n = 1'bx;
    #1 por_n = 1'b0;
    forever #(STEP_NS) update();
  end

  task automatic update();
    // Time the power-on reset
    if (!supply_on) begin
      por_timer_ns = 0.0;
      por_n = 1'b0;
    end else if (por_timer_ns < POR_DELAY_NS) begin
      por_timer_ns += STEP_NS;
    end else begin
      por_n = 1'b1;
    end

    // Move vout
    // The load (50 uA into 100 pF) discharges vout whenever the pass device is
    // off. In loop-gain mode the tester's servo on atest holds vout at its
    // normal level, so pg comes back up there.
    if (!supply_on || !por_n || leak_en)
      vout = approach(vout, 0.0, LOAD_SLEW * STEP_NS);
    else if (offset_en)
      vout += (VREF - vout) * STEP_NS / OFFSET_TAU_NS;
    else if (loop_en)
      vout = approach(vout, VOUT_TARGET, SERVO_SLEW * STEP_NS);
    else
      vout = approach(vout, VOUT_TARGET, START_SLEW * STEP_NS);

    // Compare with hysteresis
    if (!por_n)
      pg = 1'b0;
    else if (vout >= PG_RISE)
      pg = 1'b1;
    else if (vout < PG_FALL)
      pg = 1'b0;
  endtask

endmodule
