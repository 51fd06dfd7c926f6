// Real-number model of tahboost in steady state. The flying capacitors C1 and
// C2 are charged in parallel from VIN in phase 1 and stacked on VIN in phase 2,
// so the output is 3 VIN less the load charge through the output impedance of
// the two-phase redistribution, each phase settling exponentially through its
// switches. The bottom plates, the gate charge per cycle and the off currents
// of the switches are terms of their own. All quantities are in SI units.

module tahboost (
  input  real vin,
  input  real iload,
  input  real fclk,
  output real vout,
  output real iin,
  output real efficiency
);

  // flying capacitors and the parasitic capacitance of their nodes
  real c_fly1, c_fly2;
  real c_top1, c_bottom1, c_top2, c_bottom2;

  // switch on-resistances
  real r_gnd1, r_gnd2, r_vdd1, r_vdd2, r_i1, r_i2, r_vout;

  // switch off currents, each in the phase in which its switch is open and at
  // no load, and SWvout's with VIN across instead of 2 VIN
  real i_off_gnd1, i_off_gnd2, i_off_vdd1, i_off_vdd2, i_off_i1, i_off_i2, i_off_vout;
  real i_off_vout_half;

  // drivers and phase generator: charge per cycle and standing current
  real gate_charge, gate_current, nog_charge, nog_current;

  // charge that lifts the SWvout gate from C2T to VOUT in phase 1
  real vout_gate_charge;

  // phase timing: how much shorter than half a period each phase is
  real phase1_shortfall, phase2_shortfall;

  localparam int PARAMETERS = 28;
  int configured = 0;

  task automatic configure(input string name, input real value);
    if      (name == "c_fly1")           c_fly1 = value;
    else if (name == "c_fly2")           c_fly2 = value;
    else if (name == "c_top1")           c_top1 = value;
    else if (name == "c_bottom1")        c_bottom1 = value;
    else if (name == "c_top2")           c_top2 = value;
    else if (name == "c_bottom2")        c_bottom2 = value;
    else if (name == "r_gnd1")           r_gnd1 = value;
    else if (name == "r_gnd2")           r_gnd2 = value;
    else if (name == "r_vdd1")           r_vdd1 = value;
    else if (name == "r_vdd2")           r_vdd2 = value;
    else if (name == "r_i1")             r_i1 = value;
    else if (name == "r_i2")             r_i2 = value;
    else if (name == "r_vout")           r_vout = value;
    else if (name == "i_off_gnd1")       i_off_gnd1 = value;
    else if (name == "i_off_gnd2")       i_off_gnd2 = value;
    else if (name == "i_off_vdd1")       i_off_vdd1 = value;
    else if (name == "i_off_vdd2")       i_off_vdd2 = value;
    else if (name == "i_off_i1")         i_off_i1 = value;
    else if (name == "i_off_i2")         i_off_i2 = value;
    else if (name == "i_off_vout")       i_off_vout = value;
    else if (name == "i_off_vout_half")  i_off_vout_half = value;
    else if (name == "gate_charge")      gate_charge = value;
    else if (name == "gate_current")     gate_current = value;
    else if (name == "nog_charge")       nog_charge = value;
    else if (name == "nog_current")      nog_current = value;
    else if (name == "vout_gate_charge") vout_gate_charge = value;
    else if (name == "phase1_shortfall") phase1_shortfall = value;
    else if (name == "phase2_shortfall") phase2_shortfall = value;
    else $fatal(1, "tahboost model: unknown parameter %s", name);
    configured++;
  endtask

  // settling left at the end of a phase of length t through r into c
  function automatic real residue(input real t, input real r, input real c);
    if (r == 0.0) return 0.0;
    return $exp(-t / (r * c));
  endfunction

  real period, t1, t2, c_series;
  real x1_c1, x1_c2, x2;
  real dibl, across;
  real leak_vdd1, leak_vdd2, leak_gnd1, leak_gnd2, leak_i1, leak_i2, leak_vout;
  real charge_out, stack_charge, loss_c1, loss_c2;
  real droop_c1, droop_c2, v_c1, v_c2, leak_slope, overdrive;
  real charge_in, low, high, guess;

  // off current of an lvt PMOS switch with v across it, from its current
  // with v_given across
  function automatic real off_current(input real current, input real v, input real v_given);
    return current * $exp(dibl * ((v > 0 ? v : 0) - v_given));
  endfunction

  // output voltage of the stack when VOUT is taken as v_out for the off
  // currents that depend on it
  function automatic real stack_output(input real v_out);
    // SWvout holds VOUT less VIN in phase 1. In phase 2 the stack sits near
    // VOUT, so SWvdd1 holds about the same and SWvdd2 half of it.
    across = v_out - vin;
    leak_vdd1 = off_current(i_off_vdd1, across, 2 * vin) * t2;
    leak_vdd2 = off_current(i_off_vdd2, across / 2, vin) * t2;
    leak_gnd1 = i_off_gnd1 * t2;
    leak_gnd2 = i_off_gnd2 * t2;
    leak_i1 = i_off_i1 * t1;
    leak_i2 = i_off_i2 * t1;
    leak_vout = off_current(i_off_vout, across, 2 * vin) * t1;

    // charge each capacitor gives up per cycle
    // VOUT loses the load, what SWvout lets back into C1 in phase 1, and the
    // charge of the SWvout gate, which goes on into C2 in phase 2. C1 leaks
    // to VIN through SWvdd1 and that current crosses C2 as well, as does the
    // charge that lifts C1B and C1T.
    charge_out = iload * period + leak_vout + vout_gate_charge;
    stack_charge = 2 * vin * (c_bottom1 + c_top1);
    loss_c1 = charge_out + leak_vdd1;
    loss_c2 = charge_out + leak_vdd1 + leak_vdd2 + leak_gnd1 + stack_charge - vout_gate_charge;

    // voltage on each capacitor when phase 2 starts
    droop_c1 = loss_c1 / c_fly1 * x1_c1 / (1 - x1_c1);
    droop_c2 = loss_c2 / c_fly2 * x1_c2 / (1 - x1_c2);
    v_c1 = vin - droop_c1 - 2 * vin * c_top1 / c_fly1;
    v_c2 = vin - droop_c2 - (stack_charge - vout_gate_charge) / c_fly2;

    // stack overdrive at the start of phase 2
    // The leaks discharge the stack at a steady rate while it settles into VOUT.
    leak_slope = (leak_vdd1 / c_fly1 + (leak_vdd1 + leak_vdd2 + leak_gnd1) / c_fly2) / t2;
    overdrive = (charge_out + leak_slope * c_series * t2) / (c_series * (1 - x2))
                - leak_slope * (r_i1 + r_i2 + r_vout) * c_series;
    return vin + v_c1 + v_c2 - overdrive;
  endfunction

  always @(vin or iload or fclk or configured) begin
    period = 1.0 / fclk;
    t1 = period / 2 - phase1_shortfall;
    t2 = period / 2 - phase2_shortfall;
    c_series = c_fly1 * c_fly2 / (c_fly1 + c_fly2);

    // phase 1 charges each capacitor through its VIN and ground switches,
    // phase 2 the stack through the two series switches and SWvout
    x1_c1 = residue(t1, r_vdd1 + r_gnd1, c_fly1);
    x1_c2 = residue(t1, r_vdd2 + r_gnd2, c_fly2);
    x2 = residue(t2, r_i1 + r_i2 + r_vout, c_series);

    // The off currents grow with VOUT and lower it, so VOUT is found by
    // halving the interval in which the stack's output crosses it.
    dibl = i_off_vout > 0 && i_off_vout_half > 0 ? $ln(i_off_vout / i_off_vout_half) / vin : 0;
    low = 0;
    high = 3 * vin + vout_gate_charge / c_fly2;
    repeat (60) begin
      guess = (low + high) / 2;
      if (stack_output(guess) > guess) low = guess;
      else high = guess;
    end
    vout = stack_output(low);

    // input charge per cycle
    // Phase 2 draws the stack's charge through SWi2, with the C2 plates'
    // parasitics. Phase 1 refills both capacitors. SWvdd1 and SWvdd2 leak back
    // into VIN, SWgnd2 and SWi2 leak from VIN to ground.
    charge_in = loss_c2 + vin * (c_bottom2 + c_top2)
              + loss_c1 - leak_vout
              + loss_c2 + leak_i1
              + leak_gnd2 + leak_i2 - leak_vdd1 - leak_vdd2
              + gate_charge + gate_current * period
              + nog_charge + nog_current * period;
    iin = charge_in / period;
    efficiency = iload == 0 ? 0.0 : vout * iload / (vin * iin);
  end

endmodule
