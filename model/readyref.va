// =============================================================================
// readyref.va  behavioural model of the readyref analog section
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module readyref(vdd, vss, en, kick, fast, vref, pgood);
  inout vdd, vss;
  input en, kick, fast;
  output vref, pgood;
  electrical vdd, vss, en, kick, fast, vref, pgood;
  electrical va, vb, ve2, vo, vraw, loop;

  // PNP saturation current of Q1, fitted over temperature
  parameter real tnom   = 27;
  parameter real is0    = 1e-17  from (0:inf);
  parameter real eg     = 1.11   from (0:inf);
  parameter real xti    = 3;
  parameter real nf     = 1      from (0:inf);
  parameter real area2  = 8      from (0:inf);

  // Resistor unit and unit counts
  parameter real runit  = 9e3    from (0:inf);
  parameter real vcr    = 0;
  parameter real tc1    = 0;
  parameter real tc2    = 0;
  parameter real tnomr  = 25;
  parameter real units1 = 4      from (0:inf);
  parameter real units2 = 38.5   from (0:inf);
  parameter real units3 = 18.5   from (0:inf);
  parameter real units4 = 30     from (0:inf);
  parameter real rf     = 3.5e6  from (0:inf);
  parameter real rfast  = 5e3    from (0:inf);

  // Amplifier: input offset against temperature, gain and bandwidth
  parameter real vos0   = 0;
  parameter real vos1   = 0;
  parameter real a0     = 2e4    from (0:inf);
  parameter real gbw    = 3e6    from (0:inf);

  // Supply currents against temperature
  parameter real iact0  = 12e-6;
  parameter real iact1  = 0;
  parameter real ipd0   = 5e-9;
  parameter real ipdt   = 0;

  // Start-up and PGOOD
  parameter real vstart = 0.8;
  parameter real vkick  = 0.1;
  parameter real vgood  = 5e-3   from (0:inf);

  real vt, dt, dtr, ratio, is1, rscale, r1, r2, r3, r4;
  real vdd_v, on, kicked, bypass, vos, err, good, cint;

  analog function real level;
    input x, half, width;
    real x, half, width;
    level = 0.5 * (1 + tanh((x - half) / width));
  endfunction

  analog function real softplus;
    input x;
    real x;
    softplus = x > 0.3 ? x + 0.01 * ln(1 + exp(-x / 0.01)) : 0.01 * ln(1 + exp(x / 0.01));
  endfunction

  analog begin
    vt    = $vt;
    dt    = $temperature - (tnom + `P_CELSIUS0);
    ratio = $temperature / (tnom + `P_CELSIUS0);
    dtr   = $temperature - (tnomr + `P_CELSIUS0);

    // Q1 saturation current
    is1 = is0 * pow(ratio, xti / nf) * exp(eg / (nf * vt) * (ratio - 1));

    // Resistors at temperature
    rscale = runit * (1 + tc1 * dtr + tc2 * dtr * dtr);
    r1 = units1 * rscale * (1 + vcr * V(vb, vss));
    r2 = units2 * rscale * (1 + vcr * 0.5 * (V(vo, vss) + V(va, vss)));
    r3 = units3 * rscale * (1 + vcr * 0.5 * (V(vo, vss) + V(vraw, vss)));
    r4 = units4 * rscale * (1 + vcr * 0.5 * V(vraw, vss));

    // Controls
    vdd_v  = V(vdd, vss);
    on     = level(V(en, vss), 0.5 * vdd_v, 0.05);
    kicked = level(V(kick, vss), 0.5 * vdd_v, 0.05);
    bypass = level(V(fast, vss), 0.5 * vdd_v, 0.05);

    // PNP branches
    // With VA - VB held at vos, equal R2 currents give the PTAT current
    // I = (nf VT ln(area2) - vos) / R1 and VO = VEB1(I) + I R2. The branches
    // are written out, so that the solver keeps the fitted law of VEB.
    I(va, vss)  <+ is1 * (limexp(V(va, vss) / (nf * vt)) - 1);
    I(ve2, vss) <+ area2 * is1 * (limexp(V(ve2, vss) / (nf * vt)) - 1);
    I(vb, ve2)  <+ V(vb, ve2) / r1;
    I(vo, va)   <+ V(vo, va) / r2;
    I(vo, vb)   <+ V(vo, vb) / r2;

    // Amplifier
    // The loop node integrates the input error to a DC gain a0 with a unity
    // gain at gbw, and VO follows it inside the rails. The start-up term is
    // an input error of vkick, a fifth of it without KICK, that acts only
    // while VO is low, because the loop also has a zero state. A conductance
    // of 1 S outside the rails keeps the loop node from winding up.
    vos  = vos0 + vos1 * dt;
    err  = V(va, vb) - vos;
    cint = a0 / (`M_TWO_PI * gbw * 1e6);
    I(vss, loop) <+ 1e-6 * a0 * err;
    I(loop, vss) <+ 1e-6 * V(loop, vss) + ddt(cint * V(loop, vss));
    I(loop, vss) <+ (1 - on) * 1e-3 * V(loop, vss);
    I(loop, vss) <+ softplus(V(loop, vss) - vdd_v) - softplus(-V(loop, vss));
    I(vss, loop) <+ 1e-6 * a0 * on * (0.2 + kicked) * vkick * (1 - level(V(vo, vss), vstart, 0.05));
    V(vo, vss)   <+ on * (vdd_v - softplus(vdd_v - softplus(V(loop, vss))));

    // Output divider and filter
    I(vo, vraw)   <+ V(vo, vraw) / r3;
    I(vraw, vss)  <+ V(vraw, vss) / r4;
    I(vraw, vref) <+ V(vraw, vref) * (1 / rf + bypass / rfast);
    I(vref, vss)  <+ (1 - on) * V(vref, vss) / 1e4;

    // PGOOD and supply current
    good = on * (1 - level(abs(err), vgood, 1e-3)) * level(V(vo, vss), vstart, 0.05);
    V(pgood, vss) <+ vdd_v * good;
    I(vdd, vss)   <+ on * (iact0 + iact1 * dt) + (1 - on) * ipd0 * exp(ipdt * dt);
  end
endmodule
