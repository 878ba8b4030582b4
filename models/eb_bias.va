// eb_bias: escort-bias's output current against temperature, as the equations of its core
//
// The Banba core holds VA = VB, so the 1x diode Q1 and the eight units of Q8 carry the
// same emitter current I_D, and R1 takes their difference of VBE:
//     I_D(T)    = n VT ln N / R1(T)                      N = 8, Q8 to Q1 emitter area
//     I(T)      = I_D(T) + VBE(I_D, T) / R2(T)           branch current of each core device
//     VBE(I, T) = n VT ln(I / Is(T) + 1)
//     Is(T)     = Is0 (T/T0)^(xti/n) exp(eg / (n VT) (T/T0 - 1))
//     R(T)      = R0 (1 + tc1 dT + tc2 dT^2),  dT = T - T0
//     Iout(T)   = M(T) I(T)                              M, the output mirror's ratio
//     M(T)      = m (1 + m_tc1 dT + m_tc2 dT^2)
// Iout is sourced out of pin out, through the load, back into pin ref; T is $temperature.
// Every parameter is fitted by scripts/model.tcl from block simulations of one pnp unit,
// of R1 and R2, and of the output mirror against a copy of the core device; the defaults
// are typical values.

`include "constants.vams"
`include "disciplines.vams"

// N, the design's ratio of Q8's emitter area to Q1's (eight units to one): a constant of the
// equations, not a parameter. OpenVAF exposes even a localparam to the simulator's model
// card, where ngspice would take the emission coefficient n for it, its names being
// case-blind.
`define N 8.0

module eb_bias(out, ref);
    inout out, ref;
    electrical out, ref;

    parameter real tnom = 27.0 from (-273.15:inf);   // T0 of every fit, in C

    // one pnp unit, emitter current to VBE
    parameter real is0 = 1.3e-17 from (0:inf);      // saturation current at T0, A
    parameter real n = 1.0 from (0:inf);             // emission coefficient
    parameter real xti = 5.0;                        // saturation current's temperature exponent
    parameter real eg = 1.125 from (0:inf);          // energy gap, eV

    // R1 (three resistor units) and R2 (four units)
    parameter real r1 = 525e3 from (0:inf);          // at T0, ohm
    parameter real r1_tc1 = -2.5e-3;                 // 1/K
    parameter real r1_tc2 = 2.7e-6;                  // 1/K^2
    parameter real r2 = 700e3 from (0:inf);
    parameter real r2_tc1 = -2.5e-3;
    parameter real r2_tc2 = 2.7e-6;

    // output mirror, an output's current over the core device's; the single 25/20 outputs
    // against the stacked core device move by up to 0.9% from 27 to 90 C
    parameter real m = 1.0 from (0:inf);
    parameter real m_tc1 = 0.0;                      // 1/K
    parameter real m_tc2 = 0.0;                      // 1/K^2

    real t, t0, dt, vt, is_t, r1_t, r2_t, i_d, vbe, i_core, i_out;

    analog begin
        t = $temperature;
        t0 = tnom + `P_CELSIUS0;
        dt = t - t0;
        vt = `P_K * t / `P_Q;

        r1_t = r1 * (1.0 + r1_tc1 * dt + r1_tc2 * dt * dt);
        r2_t = r2 * (1.0 + r2_tc1 * dt + r2_tc2 * dt * dt);
        is_t = is0 * pow(t / t0, xti / n) * exp(eg / (n * vt) * (t / t0 - 1.0));

        i_d = n * vt * ln(`N) / r1_t;
        vbe = n * vt * ln(i_d / is_t + 1.0);
        i_core = i_d + vbe / r2_t;
        i_out = m * (1.0 + m_tc1 * dt + m_tc2 * dt * dt) * i_core;

        I(ref, out) <+ i_out;
    end
endmodule
