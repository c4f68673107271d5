// Gruldo regulator, behavioural

`timescale 1ns / 1ps

module gruldo_regulator_model (
  input  logic supply_on,
  input  logic offset_en,
  input  logic loop_en,
  input  logic leak_en,
  input  logic ref_sel,
  input  logic [5:0] trim,
  output logic por_n,
  output logic pg,
  output logic ref_ready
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
  localparam real TRIM_STEP = 1.5e-3;
  localparam int  TRIM_MID = 32;
  localparam real READY_DELAY_NS = 6000.0;

  real vout = 0.0;
  real vref = VREF;
  real por_timer_ns = 0.0;
  real ready_timer_ns = 0.0;

  // Leave the vref pin open, set by the testbench
  bit vref_pin_open = 1'b0;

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
    ref_ready = 1'b0;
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

    // Time the internal reference's ready signal, which rises after por_n
    if (!supply_on) begin
      ready_timer_ns = 0.0;
      ref_ready = 1'b0;
    end else if (ready_timer_ns < READY_DELAY_NS) begin
      ready_timer_ns += STEP_NS;
    end else begin
      ref_ready = 1'b1;
    end

    // Choose the reference
    // The internal reference moves with the code. An open vref pin leaves the
    // amplifier's input floating, taken here as an output that never rises.
    if (ref_sel === 1'b1)
      vref = VREF + (int'(trim) - TRIM_MID) * TRIM_STEP;
    else
      vref = VREF;

    // Move vout
    // The load (50 uA into 100 pF) discharges vout whenever the pass device is
    // off. In loop-gain mode the tester's servo on atest holds vout at its
    // normal level, so pg comes back up there.
    if (!supply_on || !por_n || leak_en || (ref_sel !== 1'b1 && vref_pin_open))
      vout = approach(vout, 0.0, LOAD_SLEW * STEP_NS);
    else if (offset_en)
      vout += (vref - vout) * STEP_NS / OFFSET_TAU_NS;
    else if (loop_en)
      vout = approach(vout, VOUT_TARGET * vref / VREF, SERVO_SLEW * STEP_NS);
    else
      vout = approach(vout, VOUT_TARGET * vref / VREF, START_SLEW * STEP_NS);

    // Compare with hysteresis on the selected reference
    // Before the internal reference is ready the selector still passes the
    // open vref pin, which sits at ground, so the comparator reads high.
    if (!por_n)
      pg = 1'b0;
    else if (ref_sel === 1'b1 && !ref_ready)
      pg = 1'b1;
    else if (vout >= PG_RISE * vref / VREF)
      pg = 1'b1;
    else if (vout < PG_FALL * vref / VREF)
      pg = 1'b0;
  endtask

endmodule
