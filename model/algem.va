// Algem behavioural model
//
// input port      i_in   = gin v1 + cin dv1/dt + gamin integral(v1)
// incident wave   vinc   = (v1 + z0 i_in) / 2
// band-pass       H(s)   = g0 BP1 BP2 BP3 AP1 AP2
//                 BPk(s) = (s wk/qk) / (s^2 + s wk/qk + wk^2)
//                 APk(s) = 1 - 2 BP(s; wak, qak)
// current law     vlin   = H(s) vinc a(x1) a(x2) a(x3),  a(x) = x (1 + bg) / (x + bg)
//                 xk     = ((1 - ws_k) sk + ws_k pk) iref_pin / iref_nom
// compression     vout   = vsat sgn(vlin) tanh(|vlin/vsat|^p)^(1/p)
// output port     i_n    = (gout + 1/z0) vout + cout dvout/dt + gamout integral(vout)
// enable          T      = (1 + tanh((V(en) - ven_th) / ven_w)) / 2
// wake delay      (td_k / ln 2) ddk/dt + dk = T,  gk = (1 + tanh((dk - 1/2) / wdel)) / 2
// wake lags       tau_k dsk/dt + sk = gk,  taus_k dpk/dt + pk = gk
// VCC current     ivcc   = ivcc_off + ivcc_aux T + sum_k ick xk + kdc vout^2
// VDDIO current   ivddio = ivddio_off + (ivddio_on - ivddio_off) T
// IREF pin        i_iref = (V(iref) - (viref0_off + (viref0_on - viref0_off) T)) / riref

`include "constants.vams"
`include "disciplines.vams"

module algem_model(rfin, rfout, vcc, vddio, iref, en, gnd);
inout rfin, rfout, vcc, vddio, iref, en, gnd;
electrical rfin, rfout, vcc, vddio, iref, en, gnd;
// Declare the ports' and Norton source's integrator states
electrical nli, nlo, nzo;
// Declare the sections' output y and integral z
electrical y1, z1, y2, z2, y3, z3, ya1, za1, ya2, za2;
// Declare each stage's delay and lags
electrical d1, s1, p1, d2, s2, p2, d3, s3, p3;

// fixed: the benches' port impedance
parameter real z0 = 50.0 from (0:inf);
// ports. sparam: S11 at 135 GHz (exact there)
parameter real gin = 12e-3 from (0:inf);
// sparam: S11 at 135 GHz (C when the port's susceptance is capacitive, else 0)
parameter real cin = 0.0 from [0:inf);
// sparam: S11 at 135 GHz (1/L when the port's susceptance is inductive, else 0)
parameter real gamin = 0.0 from [0:inf);
// sparam: S22 at 135 GHz
parameter real gout = 20e-3 from (0:inf);
// sparam: S22 at 135 GHz
parameter real cout = 0.0 from [0:inf);
// sparam: S22 at 135 GHz
parameter real gamout = 0.0 from [0:inf);
// transfer. sparam: S21 at 115-155 GHz (signed gain of the cascade of unity-peak sections)
parameter real g0 = 50.0;
// sparam: S21 at 115-155 GHz (band-pass sections' centres [Hz] and quality factors)
parameter real f1 = 120e9 from (0:inf);
parameter real q1 = 5.0 from (0:inf);
parameter real f2 = 135e9 from (0:inf);
parameter real q2 = 5.0 from (0:inf);
parameter real f3 = 150e9 from (0:inf);
parameter real q3 = 5.0 from (0:inf);
// sparam: S21 at 115-155 GHz (all-pass sections: the chain's delay)
parameter real fa1 = 135e9 from (0:inf);
parameter real qa1 = 1.0 from (0:inf);
parameter real fa2 = 135e9 from (0:inf);
parameter real qa2 = 1.0 from (0:inf);
// current_sweep: S21 at 135 GHz against the stages' current (per-stage law, shared equally)
parameter real bg = 1.0 from (0:inf);
// compression: Pout against Pin at 135 GHz (saturation voltage at RFOUT and knee)
parameter real vsat = 0.5 from (0:inf);
parameter real pknee = 1.0 from (0:inf);
// compression: DC power against drive (VCC current per squared output volt)
parameter real kdc = 0.0;
// current_sweep: each stage's idle Ic at the nominal reference current [A] (defaults: Nx 4,
// 6, 10 at design/bias.py's 1.5 mA per unit)
parameter real ic1 = 6e-3 from [0:inf);
parameter real ic2 = 9e-3 from [0:inf);
parameter real ic3 = 15e-3 from [0:inf);
// bias.on: the reference current the stages' Ic refer to [A]; default design/bias.py's IREF
// (tests/test_model_sim.py holds them equal)
parameter real iref_nom = 1.5e-3 from (0:inf);
// bias.on minus the stages: VCC current of everything else while on [A]
parameter real ivcc_aux = 0.0;
// bias.off: VCC current while off [A]
parameter real ivcc_off = 1e-9;
// bias.on, bias.off: VDDIO current [A]
parameter real ivddio_on = 1e-3;
parameter real ivddio_off = 1e-9;
// bias.on, bias.off: IREF pin, the Thevenin voltage behind riref (v_iref - riref*i_iref)
parameter real viref0_on = 1.8;
parameter real viref0_off = 1.8;
// fixed: the IREF pin's series resistance (the order of a diode-connected mirror input's)
parameter real riref = 100.0 from (0:inf);
// wake: stage k's Ic after EN (delay td and time constant tau of each stage) [s]
parameter real td1 = 5e-9 from (0:inf);
parameter real tau1 = 3e-9 from (0:inf);
parameter real td2 = 5e-9 from (0:inf);
parameter real tau2 = 3e-9 from (0:inf);
parameter real td3 = 5e-9 from (0:inf);
parameter real tau3 = 3e-9 from (0:inf);
// wake: stage k's slow lag after EN, where model/fit.py finds one (time constant taus and
// weight ws; ws = 0: one lag) [s]
parameter real taus1 = 3e-9 from (0:inf);
parameter real ws1 = 0.0 from [0:1];
parameter real taus2 = 3e-9 from (0:inf);
parameter real ws2 = 0.0 from [0:1];
parameter real taus3 = 3e-9 from (0:inf);
parameter real ws3 = 0.0 from [0:1];
// fixed: the width of the delay state's threshold (a transition of about 0.03 td)
parameter real wdel = 0.005 from (0:inf);
// fixed: EN's threshold and width (1.2 V CMOS input, VCC domain)
parameter real ven_th = 0.6;
parameter real ven_w = 0.05 from (0:inf);
// fixed: the rails' and EN's leak, so that no pin floats [S]
parameter real gleak = 1e-12 from [0:inf);

real wn, w1, w2, w3, wa1, wa2, vinc, iin, h1, h2, ten, irp, ipin;
real x1, x2, x3, ag, vlin, wv, vout, fr, g1, g2, g3;

analog begin
  // Scale the integrators by wn (rows of order 1)
  wn  = 2 * `M_PI * 135e9;
  w1  = 2 * `M_PI * f1;
  w2  = 2 * `M_PI * f2;
  w3  = 2 * `M_PI * f3;
  wa1 = 2 * `M_PI * fa1;
  wa2 = 2 * `M_PI * fa2;

  // Load the input port; take the incident wave
  I(nli) <+ ddt(V(nli)) / wn - V(rfin, gnd) + 1e-9 * V(nli);
  iin = gin * V(rfin, gnd) + cin * ddt(V(rfin, gnd)) + gamin / wn * V(nli);
  I(rfin, gnd) <+ iin;
  vinc = 0.5 * (V(rfin, gnd) + z0 * iin);

  // Chain the band-pass sections: y + (q/w) dy/dt + q z = u, dz/dt = w y
  I(y1) <+ V(y1) + q1 / w1 * ddt(V(y1)) + q1 * V(z1) - vinc;
  I(z1) <+ ddt(V(z1)) / w1 - V(y1);
  I(y2) <+ V(y2) + q2 / w2 * ddt(V(y2)) + q2 * V(z2) - V(y1);
  I(z2) <+ ddt(V(z2)) / w2 - V(y2);
  I(y3) <+ V(y3) + q3 / w3 * ddt(V(y3)) + q3 * V(z3) - V(y2);
  I(z3) <+ ddt(V(z3)) / w3 - V(y3);
  // Add the all-pass sections, u - 2 BP(u)
  I(ya1) <+ V(ya1) + qa1 / wa1 * ddt(V(ya1)) + qa1 * V(za1) - V(y3);
  I(za1) <+ ddt(V(za1)) / wa1 - V(ya1);
  h1 = V(y3) - 2 * V(ya1);
  I(ya2) <+ V(ya2) + qa2 / wa2 * ddt(V(ya2)) + qa2 * V(za2) - h1;
  I(za2) <+ ddt(V(za2)) / wa2 - V(ya2);
  h2 = h1 - 2 * V(ya2);

  // Delay each stage after enable
  ten = 0.5 * (1 + tanh((V(en, gnd) - ven_th) / ven_w));
  I(d1) <+ V(d1) - ten + td1 / `M_LN2 * ddt(V(d1));
  I(d2) <+ V(d2) - ten + td2 / `M_LN2 * ddt(V(d2));
  I(d3) <+ V(d3) - ten + td3 / `M_LN2 * ddt(V(d3));
  g1 = 0.5 * (1 + tanh((V(d1) - 0.5) / wdel));
  g2 = 0.5 * (1 + tanh((V(d2) - 0.5) / wdel));
  g3 = 0.5 * (1 + tanh((V(d3) - 0.5) / wdel));
  // Lag each stage, quick (s) and slow (p)
  I(s1) <+ V(s1) - g1 + tau1 * ddt(V(s1));
  I(p1) <+ V(p1) - g1 + taus1 * ddt(V(p1));
  I(s2) <+ V(s2) - g2 + tau2 * ddt(V(s2));
  I(p2) <+ V(p2) - g2 + taus2 * ddt(V(p2));
  I(s3) <+ V(s3) - g3 + tau3 * ddt(V(s3));
  I(p3) <+ V(p3) - g3 + taus3 * ddt(V(p3));

  // Scale the stages by the IREF pin's current
  ipin = (V(iref, gnd) - (viref0_off + (viref0_on - viref0_off) * ten)) / riref;
  I(iref, gnd) <+ ipin;
  fr = ipin / iref_nom;
  irp = 0.5 * (fr + sqrt(fr * fr + 1e-6));
  x1 = ((1 - ws1) * V(s1) + ws1 * V(p1)) * irp;
  x2 = ((1 - ws2) * V(s2) + ws2 * V(p2)) * irp;
  x3 = ((1 - ws3) * V(s3) + ws3 * V(p3)) * irp;

  // Apply the current law, then compress
  ag = x1 * (1 + bg) / (x1 + bg) * x2 * (1 + bg) / (x2 + bg) * x3 * (1 + bg) / (x3 + bg);
  vlin = g0 * h2 * ag;
  wv = vlin * vlin / (vsat * vsat) + 1e-20;
  vout = vlin / sqrt(wv) * pow(tanh(pow(wv, 0.5 * pknee)), 1 / pknee);

  // Drive the output port's Norton source
  I(nlo) <+ ddt(V(nlo)) / wn - V(rfout, gnd) + 1e-9 * V(nlo);
  I(nzo) <+ ddt(V(nzo)) / wn - vout + 1e-9 * V(nzo);
  I(rfout, gnd) <+ gout * V(rfout, gnd) + cout * ddt(V(rfout, gnd)) + gamout / wn * V(nlo);
  I(rfout, gnd) <+ -((gout + 1 / z0) * vout + cout * ddt(vout) + gamout / wn * V(nzo));

  // Draw the supply currents
  I(vcc, gnd) <+ ivcc_off + ivcc_aux * ten + ic1 * x1 + ic2 * x2 + ic3 * x3 + kdc * vout * vout
                 + gleak * V(vcc, gnd);
  I(vddio, gnd) <+ ivddio_off + (ivddio_on - ivddio_off) * ten + gleak * V(vddio, gnd);
  I(en, gnd) <+ gleak * V(en, gnd);
end
endmodule
