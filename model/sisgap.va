// behavioural model of the sisgap bandgap reference; parameters come from model/fit.py

`include "constants.vams"
`include "disciplines.vams"

module sisgap(VDD, VSS, PD, VREF);
  inout VDD, VSS, PD, VREF;
  electrical VDD, VSS, PD, VREF;
  electrical bias, core, stage, held;

  // vbe1(T) = vg0 - (vg0 - vbe0) T/t0 - eta VT ln(T/t0)
  parameter real t0 = 300.15 from (0:inf);
  parameter real vg0 = 1.15;
  parameter real vbe0 = 0.68;
  parameter real eta = 3.5;

  // delta vbe = nf VT ln(64)
  parameter real nf = 1.0 from (0:inf);

  // pair 1 gives tanh(dvbe / v1) of its tail, pair 2 returns the square-law
  // F(x) = (x/2) sqrt(4 - x^2) at x = X / v2; v = v_0 (T/t0)^(exp + curve ln(T/t0))
  parameter real v1_0 = 0.19 from (0:inf);
  parameter real v1_exp = 0.4;
  parameter real v1_curve = 0.0;
  parameter real v2_0 = 0.93 from (0:inf);
  parameter real v2_exp = 0.6;
  parameter real v2_curve = 0.0;
  parameter real ratio = 1.0 from (0:inf);

  // buffer offset and supply term
  parameter real offset_0 = 0.0;
  parameter real offset_1 = 0.0;
  parameter real supply_gain = 0.0;
  parameter real vdd_0 = 3.3;
  parameter real vdd_min = 2.5;

  // supply current, enabled (at t0 and its slope) and powered down
  parameter real idd_0 = 45e-6;
  parameter real idd_1 = 0.0;
  parameter real ipd = 30e-9;

  // pd input: trip point as a fraction of VDD
  parameter real pd_trip = 0.44 from (0:1);

  // wake-up: bias start delay, core settling, and the head start of the bias
  // after a short power-down, as a share of its swing, all fitted
  parameter real t_delay = 3e-6 from (0:inf);
  parameter real tau_core = 1.5e-6 from (0:inf);
  parameter real hold_gain = 0.0 from (-2:0.5);

  // the PD switches empty the bias within a few tens of ns
  parameter real tau_off = 20e-9 from (0:inf);

  // the charge that the core keeps through a power-down leaks away over tens
  // of us. not fitted: at slow the transistors' lead over a wake-up from a long
  // power-down shrinks by about 40 % from a 1 us to a 10 us off-time, and by
  // 70 % at 100 us
  parameter real tau_hold = 20e-6 from (0:inf);

  // buffer: dc gain, unity-gain frequency, slew rate and open-loop output resistance
  parameter real a0 = 1e4 from (1:inf);
  parameter real f_unity = 1e6 from (0:inf);
  parameter real slew_rate = 1e6 from (0:inf);
  parameter real r_out = 20e3 from (0:inf);

  // the buffer's first stage is scaled to a 1 pF node, which only its time constants see
  localparam real c1 = 1e-12;

  real temp, vt, vbe1, dvbe, v1, v2, y, x, gain, vstatic, supply, enable, headroom;
  real tau_bias, start, gm, drive;

  analog begin
    temp = $temperature;
    vt = `P_K * temp / `P_Q;
    supply = V(VDD, VSS);

    // core
    vbe1 = vg0 - (vg0 - vbe0) * temp / t0 - eta * vt * ln(temp / t0);
    dvbe = nf * vt * ln(64.0);
    v1 = v1_0 * exp((v1_exp + v1_curve * ln(temp / t0)) * ln(temp / t0));
    v2 = v2_0 * exp((v2_exp + v2_curve * ln(temp / t0)) * ln(temp / t0));
    y = ratio * tanh(dvbe / v1);
    if (y > 0.999999)
      y = 0.999999;
    x = sqrt(2.0 - 2.0 * sqrt(1.0 - y * y));
    gain = v2 * x / dvbe;

    // static vref and its supply term
    headroom = 1.0 / (1.0 + exp(-(supply - vdd_min) / 0.025));
    vstatic = (vbe1 + gain * dvbe + offset_0 + offset_1 * (temp - t0) + supply_gain * (supply - vdd_0)) * headroom;

    // pd input; the bias node crosses one half t_delay after enable. in
    // power-down it sits at hold_gain times what the core holds, so after a
    // short one it starts that far ahead, or behind
    enable = 1.0 / (1.0 + exp((V(PD, VSS) - pd_trip * supply) / (0.02 * max(supply, 1.0))));
    tau_bias = tau_off + (t_delay / ln(2.0) - tau_off) * enable;
    I(bias) <+ V(bias) - enable - (1.0 - enable) * hold_gain * V(held);
    I(bias) <+ tau_bias * ddt(V(bias));

    // core starts once the bias has crossed one half; the step is sharp enough
    // to leave no offset on vref once the bias has settled
    start = enable / (1.0 + exp(-(V(bias) - 0.5) / 0.025));
    I(core) <+ V(core) - start * vstatic;
    I(core) <+ (tau_off + (tau_core - tau_off) * start) * ddt(V(core));

    // what the core holds: it follows the core's share of its final value
    // while the bias runs, keeps its value while the bias starts, and leaks
    // away with tau_hold in power-down
    I(held) <+ start * (V(held) - V(core) / max(vstatic, 0.5)) + (1.0 - enable) * V(held) * tau_core / tau_hold;
    I(held) <+ tau_core * ddt(V(held));

    // buffer: one-pole transconductor with its slew limit, then its output resistance
    gm = 2.0 * `M_PI * f_unity * c1;
    drive = slew_rate * c1 * tanh(gm * (V(core) - V(VREF, VSS)) / (slew_rate * c1));
    I(stage) <+ -drive;
    I(stage) <+ V(stage) * gm / a0;
    I(stage) <+ c1 * ddt(V(stage));
    I(VDD, VREF) <+ (V(stage) - V(VREF, VSS)) / r_out;

    // supply current
    I(VDD, VSS) <+ ipd + (idd_0 + idd_1 * (temp - t0) - ipd) * enable * max(V(bias), 0.0);
  end
endmodule
