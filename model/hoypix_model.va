// hoypix behavioural model

`include "constants.vams"
`include "disciplines.vams"

// charge amplifier, pole-zero network, shaper and baseline holder
module hoypix_amp(in, shp, vss);
  inout in, shp, vss;
  electrical in, shp, vss;
  electrical held, loop, csa, out, rise, late, hold, sourced;

  // amplifier
  parameter real vin = 1.2;          // input operating level, V
  parameter real gin = 1m;           // input conductance of the virtual ground, S
  parameter real gain_csa = 25e12;   // output step per input charge, V/C (1/Cf)
  parameter real tau_rise = 5n;      // amplifier rise, s
  parameter real tau_input = 2n;     // input node, s
  parameter real tau_fall = 70n;     // Mf discharge, Cf/gf, s

  // pole-zero network and shaper
  parameter real gain_shaper = 0.19u;  // Rs Cpz, s
  parameter real tau_zero = 70n;       // Cpz/gpz, s
  parameter real tau_shaper = 17n;     // Rs Cs, s
  parameter real tau_third = 10n;      // third pole at the amplifier output, s
  parameter real tau_amp = 5n;         // shaper amplifier pole, s
  parameter real vbl = 0.65;           // baseline, V
  parameter real swing = 0.85;         // clipping level above the baseline, V

  // output follower
  parameter real follower_bias = 0.4u;  // bias current of the follower, A
  parameter real follower_slope = 30m;  // n UT of the follower, V
  parameter real out_cap = 120f;        // output node with the comparators far from their trips, F

  // baseline holder
  parameter real hold_rate = 2e4;      // largest slew of the held level at the shaper input, V/s
  parameter real hold_width = 20m;     // shaper excursion that saturates the holder, V

  real current, step, drive, excess, ratio;

  analog begin
    // input charge
    current = gin * V(in, vss) - gin * vin;
    I(in, vss) <+ current;

    // amplifier with Mf: charge held on Cf, discharged by Mf
    I(held) <+ ddt(tau_fall * V(held)) + V(held) - tau_fall * gain_csa * current;
    I(loop) <+ ddt(tau_rise * V(loop)) + V(loop) - V(held);
    I(csa) <+ ddt(tau_input * V(csa)) + V(csa) - V(loop);

    // pole-zero network into the shaper, less the holder's current
    step = gain_shaper * (ddt(V(csa)) + V(csa) / tau_zero) - V(hold);
    I(out) <+ ddt(tau_shaper * V(out)) + V(out) - step;
    I(rise) <+ ddt(tau_third * V(rise)) + V(rise) - V(out);
    I(late) <+ ddt(tau_amp * V(late)) + V(late) - V(rise);

    // holder: a saturating transconductor into a held level
    // A small linear share keeps the slope finite far from balance, so the
    // operating point converges from any start.
    excess = (V(shp, vss) - vbl) / hold_width;
    I(hold) <+ ddt(hold_width / hold_rate * V(hold)) - hold_width * (tanh(excess) + 1m * excess);

    // amplifier output, clipped smoothly near the rails
    drive = vbl + V(late) / pow(1 + pow(V(late) / swing, 4), 0.25) + 1m * V(late);

    // follower, sourcing bias (1 + sourced) into the output node: its gate-source voltage
    // is n UT ln(1 + sourced) above its resting value, so it speeds up while it sources
    // and slews at its bias while the gate falls. The comparators add their own charge to
    // the output node. The follower is written through its current, not its voltage, so
    // that the operating point is a linear problem from any start. The logarithm takes a
    // smooth maximum of its argument and zero, which stays positive (1e-3 at zero).
    ratio = 1 + V(sourced);
    ratio = 0.5 * (ratio + sqrt(ratio * ratio + 4e-6));
    I(sourced) <+ V(shp, vss) - drive + follower_slope * ln(ratio);
    I(shp, vss) <+ ddt(out_cap * V(shp, vss)) - follower_bias * V(sourced);
  end
endmodule

// comparator with a smooth edge and hysteresis on its falling trip
module hoypix_comparator(inp, inn, out, vdd, vss);
  inout inp, inn, out, vdd, vss;
  electrical inp, inn, out, vdd, vss;
  electrical decision, first, second, third;

  parameter real offset = 0;         // input offset at the chosen code, V
  parameter real hysteresis = 0;     // fall of the trip level once the output is high, V
  parameter real width = 0.5m;       // overdrive of a full edge, V
  parameter real delay = 5n;         // time to mid-swing after a large overdrive, s
  parameter real gout = 1m;          // output conductance, S

  // input pair's capacitance beyond its value far below the trip
  parameter real input_cap = 0;      // peak, F
  parameter real input_at = -50m;    // input at the peak, from inn, V
  parameter real input_below = 0.1;  // width below the peak, V
  parameter real input_above = 0.1;  // width above the peak, V

  real overdrive, stage, offset_in, charge;

  analog begin
    // decision, fast so that short pulses are not filtered
    overdrive = V(inp, inn) - offset + hysteresis * V(decision);
    I(decision) <+ ddt(0.5n * V(decision)) + V(decision) - 0.5 * (1 + tanh(overdrive / width));

    // propagation through three equal lags, whose step response reaches half
    // at 2.674 time constants
    stage = delay / 2.674;
    I(first) <+ ddt(stage * V(first)) + V(first) - V(decision);
    I(second) <+ ddt(stage * V(second)) + V(second) - V(first);
    I(third) <+ ddt(stage * V(third)) + V(third) - V(second);
    I(out, vss) <+ gout * (V(out, vss) - V(vdd, vss) * V(third));

    // input charge, Lorentzian below the peak and sech^2 above it
    offset_in = V(inp, inn) - input_at;
    if (offset_in < 0)
      charge = input_cap * input_below * atan(offset_in / input_below);
    else
      charge = input_cap * input_above * tanh(offset_in / input_above);
    I(inp, vss) <+ ddt(charge);
  end
endmodule
