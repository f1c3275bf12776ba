// ============================================================================
// pirogue_rect.va  switch-delay model of the active rectifier
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Logistic step of width w, and its smooth ramp
`define STEP(x, w)  (1.0 / (1.0 + limexp(-(x) / (w))))
`define RAMP(x, w)  ((w) * ln(1.0 + limexp((x) / (w))))
`define HIGHER(x, y) (0.5 * ((x) + (y) + sqrt(((x) - (y)) * ((x) - (y)) + 1e-6)))

// Logic pin read by its shifter, low or (for bit 2 of a code) high with VDD absent
`define LOGIC(pin)     (logic_ok * `STEP(V(pin, gnd) - 0.5 * logic_supply, 0.05))
`define LOGIC_SET(pin) (1.0 - logic_ok * (1.0 - `STEP(V(pin, gnd) - 0.5 * logic_supply, 0.05)))

// Unit charge of the state nodes, so that a lag's conductance stays near 1 mS
`define CSTATE 1e-12

module pirogue_rect_va (ac1, ac2, vrect, vctl, vdd, gnd, pgnd_a, pgnd_b, pd, cal_busy,
                        code_on_a0, code_on_a1, code_on_a2, code_off_a0, code_off_a1, code_off_a2,
                        code_on_b0, code_on_b1, code_on_b2, code_off_b0, code_off_b1, code_off_b2,
                        gate_a, gate_b, sign_a, sign_b, switch_a, switch_b);

  inout ac1, ac2, vrect, vctl, vdd, gnd, pgnd_a, pgnd_b, pd, cal_busy;
  inout code_on_a0, code_on_a1, code_on_a2, code_off_a0, code_off_a1, code_off_a2;
  inout code_on_b0, code_on_b1, code_on_b2, code_off_b0, code_off_b1, code_off_b2;
  inout gate_a, gate_b, sign_a, sign_b, switch_a, switch_b;
  electrical ac1, ac2, vrect, vctl, vdd, gnd, pgnd_a, pgnd_b, pd, cal_busy;
  electrical code_on_a0, code_on_a1, code_on_a2, code_off_a0, code_off_a1, code_off_a2;
  electrical code_on_b0, code_on_b1, code_on_b2, code_off_b0, code_off_b1, code_off_b2;
  electrical gate_a, gate_b, sign_a, sign_b, switch_a, switch_b;

  // state of each half (0 to 1) and of the bias
  electrical comparator_a, driver_a, mode_a, sign_state_a, clock_state_a;
  electrical comparator_b, driver_b, mode_b, sign_state_b, clock_state_b;
  electrical bias_state;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  // comparator and driver lags
  (* units = "s" *) parameter real t_comp_on   = 1.5e-9  from (0:inf);
  (* units = "s" *) parameter real t_comp_off  = 2.0e-9  from (0:inf);
  (* units = "s" *) parameter real t_drv_rise  = 1.0e-9  from (0:inf);
  (* units = "s" *) parameter real t_drv_fall  = 0.8e-9  from (0:inf);
  (* units = "s" *) parameter real t_gate_rise = 0.5e-9  from (0:inf);
  (* units = "s" *) parameter real t_gate_fall = 0.5e-9  from (0:inf);
  (* units = "V" *) parameter real v_gain      = 1e-3    from (0:inf);

  // offset sequence
  (* units = "s" *) parameter real t_guard     = 2.0e-9  from (0:inf);
  (* units = "s" *) parameter real t_unlock    = 1.5e-9  from (0:inf);
  (* units = "1" *) parameter real k_release   = 0.5     from (0:1);

  // turn-on ladder: trip of AC above ground at code 0, and each segment
  (* units = "V" *) parameter real on_fixed    = 0.10;
  (* units = "V" *) parameter real on_seg1     = 0.07;
  (* units = "V" *) parameter real on_seg2     = 0.14;
  (* units = "V" *) parameter real on_seg4     = 0.28;

  // turn-off ladder: trip of AC below ground at code 0, and each segment
  (* units = "V" *) parameter real off_fixed   = 0.01;
  (* units = "V" *) parameter real off_seg1    = 0.008;
  (* units = "V" *) parameter real off_seg2    = 0.016;
  (* units = "V" *) parameter real off_seg4    = 0.032;

  // half B's trips against half A's
  (* units = "V" *) parameter real on_offset_b  = 0;
  (* units = "V" *) parameter real off_offset_b = 0;

  // power NMOS: on-resistance at gate voltage v_ref_n, its conductance
  // rising as the overdrive to the power alpha_n, and its body diode
  (* units = "Ohm" *) parameter real r_nmos    = 6.0     from (0:inf);
  (* units = "V" *)   parameter real v_ref_n   = 2.6     from (0:inf);
  (* units = "V" *)   parameter real vth_n     = 0.8     from (0:inf);
  (* units = "1" *)   parameter real alpha_n   = 1.0     from (0:inf);
  (* units = "A" *)   parameter real is_n      = 1e-13   from (0:inf);
  (* units = "1" *)   parameter real n_n       = 1.0     from (0:inf);

  // PMOS pair: the same at source-gate voltage v_ref_p, and body diode
  (* units = "Ohm" *) parameter real r_pmos    = 7.0     from (0:inf);
  (* units = "V" *)   parameter real v_ref_p   = 2.6     from (0:inf);
  (* units = "V" *)   parameter real vth_p     = 0.9     from (0:inf);
  (* units = "1" *)   parameter real alpha_p   = 1.0     from (0:inf);
  (* units = "A" *)   parameter real is_p      = 1e-13   from (0:inf);
  (* units = "1" *)   parameter real n_p       = 1.0     from (0:inf);

  // each terminal to ground, switches off
  (* units = "F" *)   parameter real c_term    = 5e-12   from [0:inf);

  // sign detector and sample delay
  (* units = "s" *) parameter real t_sign_rise  = 2.0e-9 from (0:inf);
  (* units = "s" *) parameter real t_sign_fall  = 2.0e-9 from (0:inf);
  (* units = "s" *) parameter real t_clock_rise = 2.0e-9 from (0:inf);
  (* units = "s" *) parameter real t_clock_fall = 4.0e-9 from (0:inf);
  (* units = "Ohm" *) parameter real r_out      = 100    from (0:inf);

  // control supply and bias
  (* units = "A" *) parameter real i_active    = 150e-6  from [0:inf);
  (* units = "A" *) parameter real i_pd        = 10e-9   from [0:inf);
  (* units = "A" *) parameter real i_sense     = 0       from [0:inf);
  (* units = "F" *) parameter real c_drive     = 20e-12  from [0:inf);
  (* units = "s" *) parameter real t_bias      = 200e-9  from (0:inf);

  // ---------------------------------------------------------------------------
  // Variables
  // ---------------------------------------------------------------------------

  real supply, logic_supply, logic_ok, enable, power_down, bias, sensing;
  real trip_on_a, trip_off_a, trip_on_b, trip_off_b;
  real ac, mode, trip, target, rate, tau, gate, sharp, edge_rise, edge_fall, lock, vgs, conductance;
  real charging;
  real vsg1, vsg2, g1, g2;

  analog begin

    // -------------------------------------------------------------------------
    // Supplies, power-down and codes
    // -------------------------------------------------------------------------

    supply       = V(vctl, gnd);
    logic_supply = V(vdd, gnd);

    // With VDD absent the shifters read enabled, every code 4 and CAL_BUSY low.
    logic_ok   = `STEP(logic_supply - 0.8, 0.05);
    power_down = logic_ok * `STEP(V(pd, gnd) - 0.5 * logic_supply, 0.05);
    sensing    = `LOGIC(cal_busy);

    trip_on_a  = on_fixed  + on_seg1  * `LOGIC(code_on_a0)  + on_seg2  * `LOGIC(code_on_a1)
                 + on_seg4  * `LOGIC_SET(code_on_a2);
    trip_off_a = off_fixed + off_seg1 * `LOGIC(code_off_a0) + off_seg2 * `LOGIC(code_off_a1)
                 + off_seg4 * `LOGIC_SET(code_off_a2);
    trip_on_b  = on_fixed  + on_seg1  * `LOGIC(code_on_b0)  + on_seg2  * `LOGIC(code_on_b1)
                 + on_seg4  * `LOGIC_SET(code_on_b2)  + on_offset_b;
    trip_off_b = off_fixed + off_seg1 * `LOGIC(code_off_b0) + off_seg2 * `LOGIC(code_off_b1)
                 + off_seg4 * `LOGIC_SET(code_off_b2) + off_offset_b;

    // -------------------------------------------------------------------------
    // Bias: rises with t_bias after the release, stops at once in power-down
    // -------------------------------------------------------------------------

    bias   = V(bias_state);
    target = 1.0 - power_down;
    tau    = (target > bias) ? t_bias / `M_LN2 : 1e-9;
    I(bias_state) <+ `CSTATE * ddt(V(bias_state));
    I(bias_state) <+ `CSTATE * (bias - target) / tau;

    // The drivers are held until the bias passes half of its current.
    enable = `STEP(bias - 0.5, 0.02);

    // Width of the gate's step on the driver state for its 10-90% edge
    // times, the state moving at half over its lag there
    edge_rise = t_gate_rise / (8.79 * t_drv_rise / `M_LN2);
    edge_fall = t_gate_fall / (8.79 * t_drv_fall / `M_LN2);

    // -------------------------------------------------------------------------
    // Half A
    // -------------------------------------------------------------------------

    ac      = V(ac1, gnd);
    sharp   = (V(comparator_a) > 0.5) ? edge_rise : edge_fall;
    gate    = `STEP(V(driver_a) - 0.5, sharp);
    mode    = `STEP(V(mode_a) - 0.5, 0.01);

    // offset mode: set by the gate, cleared once the gate is low and AC high
    target = `HIGHER(gate, V(mode_a) * (1.0 - `STEP(ac - k_release * supply, 0.02)));
    tau    = (target > V(mode_a)) ? t_guard / `M_LN2 : t_unlock / `M_LN2;
    I(mode_a) <+ `CSTATE * ddt(V(mode_a));
    I(mode_a) <+ `CSTATE * (V(mode_a) - target) / tau;

    // comparator: AC against the on trip, then the off trip below ground
    trip   = (1.0 - mode) * trip_on_a - mode * trip_off_a;
    target = enable * `STEP(trip - ac, v_gain);
    tau    = (target > V(comparator_a)) ? t_comp_on / `M_LN2 : t_comp_off / `M_LN2;
    I(comparator_a) <+ `CSTATE * ddt(V(comparator_a));
    I(comparator_a) <+ `CSTATE * (V(comparator_a) - target) / tau;

    // driver, held low after each pulse until the mode clears; its state
    // crosses half way after the lag, and the gate edge is sharpened there
    lock   = mode * (1.0 - gate);
    target = enable * `STEP(V(comparator_a) - 0.5, 0.05) * (1.0 - lock);
    tau    = (target > V(driver_a)) ? t_drv_rise / `M_LN2 : t_drv_fall / `M_LN2;
    rate   = (target - V(driver_a)) / tau;
    I(driver_a) <+ `CSTATE * ddt(V(driver_a));
    I(driver_a) <+ -`CSTATE * rate;
    charging = gate * (1.0 - gate) / sharp * rate;

    // switch and body diode
    vgs         = gate * supply - V(pgnd_a, gnd);
    conductance = pow(`RAMP(vgs - vth_n, 0.05) / (v_ref_n - vth_n), alpha_n) / r_nmos;
    I(ac1, pgnd_a) <+ conductance * V(ac1, pgnd_a);
    I(pgnd_a, ac1) <+ is_n * (limexp(V(pgnd_a, ac1) / (n_n * $vt)) - 1.0);

    // sign detector and sample delay
    target = enable * `STEP(-ac, 0.01);
    tau    = (target > V(sign_state_a)) ? t_sign_rise / `M_LN2 : t_sign_fall / `M_LN2;
    I(sign_state_a) <+ `CSTATE * ddt(V(sign_state_a));
    I(sign_state_a) <+ `CSTATE * (V(sign_state_a) - target) / tau;

    target = `STEP(vgs - vth_n, 0.02);
    tau    = (target > V(clock_state_a)) ? t_clock_rise / `M_LN2 : t_clock_fall / `M_LN2;
    I(clock_state_a) <+ `CSTATE * ddt(V(clock_state_a));
    I(clock_state_a) <+ `CSTATE * (V(clock_state_a) - target) / tau;

    I(gate_a, gnd)   <+ (V(gate_a, gnd) - logic_supply * V(clock_state_a)) / r_out;
    I(sign_a, gnd)   <+ (V(sign_a, gnd) - logic_supply * V(sign_state_a)) / r_out;
    I(switch_a, gnd) <+ (V(switch_a, gnd) - gate * supply) / r_out;
    I(vctl, gnd)       <+ c_drive * supply * ((charging > 0) ? charging : 0);

    // -------------------------------------------------------------------------
    // Half B, the same on its own codes, its trips moved by on_offset_b and off_offset_b
    // -------------------------------------------------------------------------

    ac      = V(ac2, gnd);
    sharp   = (V(comparator_b) > 0.5) ? edge_rise : edge_fall;
    gate    = `STEP(V(driver_b) - 0.5, sharp);
    mode    = `STEP(V(mode_b) - 0.5, 0.01);

    // offset mode: set by the gate, cleared once the gate is low and AC high
    target = `HIGHER(gate, V(mode_b) * (1.0 - `STEP(ac - k_release * supply, 0.02)));
    tau    = (target > V(mode_b)) ? t_guard / `M_LN2 : t_unlock / `M_LN2;
    I(mode_b) <+ `CSTATE * ddt(V(mode_b));
    I(mode_b) <+ `CSTATE * (V(mode_b) - target) / tau;

    // comparator: AC against the on trip, then the off trip below ground
    trip   = (1.0 - mode) * trip_on_b - mode * trip_off_b;
    target = enable * `STEP(trip - ac, v_gain);
    tau    = (target > V(comparator_b)) ? t_comp_on / `M_LN2 : t_comp_off / `M_LN2;
    I(comparator_b) <+ `CSTATE * ddt(V(comparator_b));
    I(comparator_b) <+ `CSTATE * (V(comparator_b) - target) / tau;

    // driver, held low after each pulse until the mode clears; its state
    // crosses half way after the lag, and the gate edge is sharpened there
    lock   = mode * (1.0 - gate);
    target = enable * `STEP(V(comparator_b) - 0.5, 0.05) * (1.0 - lock);
    tau    = (target > V(driver_b)) ? t_drv_rise / `M_LN2 : t_drv_fall / `M_LN2;
    rate   = (target - V(driver_b)) / tau;
    I(driver_b) <+ `CSTATE * ddt(V(driver_b));
    I(driver_b) <+ -`CSTATE * rate;
    charging = gate * (1.0 - gate) / sharp * rate;

    // switch and body diode
    vgs         = gate * supply - V(pgnd_b, gnd);
    conductance = pow(`RAMP(vgs - vth_n, 0.05) / (v_ref_n - vth_n), alpha_n) / r_nmos;
    I(ac2, pgnd_b) <+ conductance * V(ac2, pgnd_b);
    I(pgnd_b, ac2) <+ is_n * (limexp(V(pgnd_b, ac2) / (n_n * $vt)) - 1.0);

    // sign detector and sample delay
    target = enable * `STEP(-ac, 0.01);
    tau    = (target > V(sign_state_b)) ? t_sign_rise / `M_LN2 : t_sign_fall / `M_LN2;
    I(sign_state_b) <+ `CSTATE * ddt(V(sign_state_b));
    I(sign_state_b) <+ `CSTATE * (V(sign_state_b) - target) / tau;

    target = `STEP(vgs - vth_n, 0.02);
    tau    = (target > V(clock_state_b)) ? t_clock_rise / `M_LN2 : t_clock_fall / `M_LN2;
    I(clock_state_b) <+ `CSTATE * ddt(V(clock_state_b));
    I(clock_state_b) <+ `CSTATE * (V(clock_state_b) - target) / tau;

    I(gate_b, gnd)   <+ (V(gate_b, gnd) - logic_supply * V(clock_state_b)) / r_out;
    I(sign_b, gnd)   <+ (V(sign_b, gnd) - logic_supply * V(sign_state_b)) / r_out;
    I(switch_b, gnd) <+ (V(switch_b, gnd) - gate * supply) / r_out;
    I(vctl, gnd)       <+ c_drive * supply * ((charging > 0) ? charging : 0);

    // -------------------------------------------------------------------------
    // PMOS pair: each joins its terminal to VRECT, gated by the other terminal
    // -------------------------------------------------------------------------

    vsg1 = `HIGHER(V(ac1, gnd), V(vrect, gnd)) - V(ac2, gnd);
    vsg2 = `HIGHER(V(ac2, gnd), V(vrect, gnd)) - V(ac1, gnd);
    g1   = pow(`RAMP(vsg1 - vth_p, 0.05) / (v_ref_p - vth_p), alpha_p) / r_pmos;
    g2   = pow(`RAMP(vsg2 - vth_p, 0.05) / (v_ref_p - vth_p), alpha_p) / r_pmos;
    I(ac1, vrect) <+ g1 * V(ac1, vrect);
    I(ac2, vrect) <+ g2 * V(ac2, vrect);
    I(ac1, vrect) <+ is_p * (limexp(V(ac1, vrect) / (n_p * $vt)) - 1.0);
    I(ac2, vrect) <+ is_p * (limexp(V(ac2, vrect) / (n_p * $vt)) - 1.0);

    // terminals and control supply
    I(ac1, gnd)  <+ c_term * ddt(V(ac1, gnd));
    I(ac2, gnd)  <+ c_term * ddt(V(ac2, gnd));
    I(vctl, gnd) <+ i_pd + (i_active - i_pd + i_sense * sensing) * bias;

  end

endmodule
