// Gruldo regulator model

`include "constants.vams"
`include "disciplines.vams"

module gruldo_model(vin, vss, vref, vout, tap, fb, gate);
  inout vin, vss, vref, vout, tap, fb, gate;
  electrical vin, vss, vref, vout, tap, fb, gate;
  electrical pair, mirror, split_node, upper, damp, behind;

  // Ladder
  parameter real ladder_resistance = 120e3 from (0:inf);
  parameter real ladder_ratio = 0.5 from (0:1);
  parameter real tap_capacitance = 0.2e-12 from [0:inf);
  parameter real input_capacitance = 0.15e-12 from [0:inf);

  // Amplifier, input path
  parameter real offset = 0;
  parameter real transconductance = 90e-6 from (0:inf);
  parameter real source_limit = 10e-6 from (0:inf);
  parameter real sink_limit = 12e-6 from (0:inf);
  parameter real pair_tau = 15e-9 from [0:inf);
  parameter real mirror_tau = 2e-9 from [0:inf);

  // Amplifier, Cc path into the split node
  parameter real coupling = 4e-12 from [0:inf);
  parameter real split_tau = 30e-9 from [0:inf);
  parameter real upper_current = 10e-6 from (0:inf);   // the fold source current that the upper device carries at rest
  parameter real upper_tau = 0.3e-9 from [0:inf);
  parameter real feedthrough = 0;

  // Gate node
  parameter real gate_conductance = 1.3e-7 from (0:inf);
  parameter real gate_capacitance = 0.4e-12 from [0:inf);
  parameter real split_capacitance = 0 from [0:inf);
  parameter real channel_resistance = 1e6 from (0:inf);
  parameter real gate_rest = 0.8;
  parameter real vin_rest = 1.8;
  parameter real supply_conductance = 0;
  parameter real supply_capacitance = 0.35e-12;
  parameter real gate_floor = 0.3;
  parameter real gate_headroom = 0.15;
  parameter real edge_gain = 0.05 from (0:1);
  parameter real clamp_width = 0.01 from (0:inf);

  // Pass device
  parameter real pass_beta = 0.05 from (0:inf);
  parameter real pass_threshold = 0.9;
  parameter real pass_slope = 0.09 from (0:inf);
  parameter real pass_exponent = 1.4 from (0:inf);
  parameter real pass_saturation = 0.4 from (0:inf);
  parameter real pass_saturation_floor = 0.09 from (0:inf);
  parameter real pass_lambda = 0.07;
  parameter real pass_dibl = 0.1;
  parameter real pass_gate_drain = 0.14e-12 from [0:inf);
  parameter real damping_resistance = 7e3 from (0:inf);
  parameter real damping_capacitance = 0.4e-12 from [0:inf);
  parameter real output_capacitance = 5e-12 from [0:inf);

  // Lag nodes carry a current as a voltage, 1 V for each uA
  localparam real scale = 1e-6;

  real difference, drive, vsg, vsd, effective, saturation, pass_current;
  real ceiling, over_ceiling, under_floor, upper_total;

  analog begin
    // Ladder and its tap
    I(vout, tap) <+ V(vout, tap) / ((1 - ladder_ratio) * ladder_resistance);
    I(tap, vss) <+ V(tap, vss) / (ladder_ratio * ladder_resistance) + tap_capacitance * ddt(V(tap, vss));
    I(fb, vss) <+ input_capacitance * ddt(V(fb, vss));

    // Pair current, limited by the fold and the tail
    difference = V(fb, vss) - V(vref, vss) - offset;
    if (difference > 0)
      drive = source_limit * tanh(transconductance * difference / source_limit);
    else
      drive = sink_limit * tanh(transconductance * difference / sink_limit);
    I(pair, vss) <+ scale * (V(pair, vss) + pair_tau * ddt(V(pair, vss))) - drive;
    I(mirror, vss) <+ scale * (V(mirror, vss) - V(pair, vss) + mirror_tau * ddt(V(mirror, vss)));

    // Cc current through the split node and the upper device
    // The upper device's transconductance follows its current, so the split node speeds up as Cc pulls on it
    upper_total = upper_current - scale * V(split_node, vss);
    // Keep the log finite if Cc turns the upper device off
    if (upper_total < 40e-3 * upper_current)
      upper_total = 1e-3 * upper_current * ln(1 + exp(upper_total / (1e-3 * upper_current)));
    I(split_node, vss) <+ scale * V(split_node, vss) - ddt(split_tau * upper_current * ln(upper_total / upper_current)) - coupling * ddt(V(vout, vss));
    I(upper, vss) <+ scale * (V(upper, vss) - V(split_node, vss) + upper_tau * ddt(V(upper, vss)));

    // Gate node
    I(gate, vss) <+ -scale * (V(mirror, vss) + V(upper, vss));
    I(gate, vss) <+ gate_conductance * (V(gate, vss) - gate_rest) + gate_capacitance * ddt(V(gate, vss));
    I(gate, vss) <+ -supply_conductance * (V(vin, vss) - vin_rest) - supply_capacitance * ddt(V(vin, vss));
    I(gate, vss) <+ -feedthrough * ddt(V(vout, vss));

    // Split node behind the upper device's channel, which the gate sees once the upper device leaves saturation
    I(gate, behind) <+ V(gate, behind) / channel_resistance;
    I(behind, vss) <+ split_capacitance * ddt(V(behind, vss));

    // Output swing
    // The clamp current grows with the square of the overdrive past each edge. Its conductance at the
    // edge is (1/edge_gain - 1) times the gate conductance, so the gain there is edge_gain of its peak,
    // as the edges were measured.
    ceiling = V(vin, vss) - gate_headroom;
    over_ceiling = clamp_width * ln(1 + exp((V(gate, vss) - ceiling) / clamp_width));
    under_floor = clamp_width * ln(1 + exp((gate_floor - V(gate, vss)) / clamp_width));
    I(gate, vss) <+ (1 / edge_gain - 1) * gate_conductance / (clamp_width * ln(2))
                    * (over_ceiling * over_ceiling - under_floor * under_floor);

    // Pass device coupling to vout
    I(gate, vout) <+ pass_gate_drain * ddt(V(gate, vout));
    I(gate, damp) <+ V(gate, damp) / damping_resistance;
    I(damp, vout) <+ damping_capacitance * ddt(V(damp, vout));

    // Pass device current
    vsg = V(vin, gate);
    vsd = V(vin, vout);
    effective = pass_slope * ln(1 + exp((vsg - pass_threshold + pass_dibl * vsd) / pass_slope));
    saturation = pass_saturation * effective + pass_saturation_floor;
    pass_current = pass_beta * pow(effective, pass_exponent) * (1 + pass_lambda * vsd) * tanh(vsd / saturation);
    I(vin, vout) <+ pass_current;
    I(vout, vss) <+ output_capacitance * ddt(V(vout, vss));
  end
endmodule
