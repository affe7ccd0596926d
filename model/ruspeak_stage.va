// ==============================================================================
// ruspeak_stage.va  one limiting shunt-peaked stage
// ==============================================================================
//
// Parameters
//   a0     small-signal gain, differential                  V/V
//   vlim   limited output swing, differential peak          V
//   fp     pole of the peaked node, 1 / (2 pi R C)          Hz
//   fz     zero of the peaking coil, R / (2 pi L)           Hz
//   fp2    second pole, after the peaked node               Hz
//   f3     centre of the second-order section               Hz
//   q3p    Q of the section's poles
//   q3z    Q of the section's zeros; q3z = q3p: no section
//   vcmi   input common mode                                V
//   vcmo   output common mode                               V
//   rin    input resistance, each side to vcmi              ohm
//   cin    input capacitance, each side to ground           F
//   rcin   series resistance of cin                         ohm
//
// Equations, with the load normalised to R = 1 ohm
//   u      = vlim tanh(a0 vid / vlim)                       limited drive current
//   u      = C dv/dt + i_R                                  peaked node
//   v      = i_R R + L di_R/dt                              load resistor and coil in series
//   w      = v - C2 dw/dt                                   second pole, C2 = 1 / (2 pi fp2)
//   T3 dr1/dt = r2,  T3 dr2/dt = w - r1 - r2/q3p            section states, T3 = 1 / (2 pi f3)
//   y      = w + (1/q3z - 1/q3p) r2                        section output
//   R(s)   = (1 + s/(q3z w3) + s^2/w3^2) / (1 + s/(q3p w3) + s^2/w3^2)
//   H(s)   = a0 (1 + s/wz) / ((1 + s/wp + s^2/(wp wz)) (1 + s/wp2)) R(s)
//   vout   = vcmo +- y/2
//   i_in   = (v_in - vcmi) / rin + i_c                      each input
//   i_c    = cin d(v_in - rcin i_c)/dt                      input capacitance

`include "constants.vams"
`include "disciplines.vams"

module ruspeak_stage(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical pk, tap, coil, late, r1, r2, cinp, cinn;

    parameter real a0   = 1.6    exclude 0;
    parameter real vlim = 0.3    from (0:inf);
    parameter real fp   = 8e9    from (0:inf);
    parameter real fz   = 25e9   from (0:inf);
    parameter real fp2  = 1e15   from (0:inf);
    parameter real f3   = 1e10   from (0:inf);
    parameter real q3p  = 1      from (0:inf);
    parameter real q3z  = 1      from (0:inf);
    parameter real vcmi = 0.9;
    parameter real vcmo = 0.9;
    parameter real rin  = 1e12   from (0:inf);
    parameter real cin  = 0      from [0:inf);
    parameter real rcin = 1e-3   from (0:inf);

    real c_node, l_coil, c_late, t_sec, vid, u;

    analog begin
        c_node = 1.0 / (`M_TWO_PI * fp);
        l_coil = 1.0 / (`M_TWO_PI * fz);
        c_late = 1.0 / (`M_TWO_PI * fp2);
        t_sec  = 1.0 / (`M_TWO_PI * f3);

        // input: termination, and the input capacitance behind its series resistance
        I(inp) <+ (V(inp) - vcmi) / rin;
        I(inn) <+ (V(inn) - vcmi) / rin;
        I(inp, cinp) <+ V(inp, cinp) / rcin;
        I(inn, cinn) <+ V(inn, cinn) / rcin;
        I(cinp) <+ cin * ddt(V(cinp));
        I(cinn) <+ cin * ddt(V(cinn));

        // limiting pair
        vid = V(inp, inn);
        u = vlim * tanh(a0 * vid / vlim);

        // peaked node: drive, node capacitance, load resistor
        I(pk) <+ -u + c_node * ddt(V(pk));
        I(pk, tap) <+ V(pk, tap);

        // coil: the potential of node coil is the coil current
        I(tap) <+ V(coil);
        I(coil) <+ l_coil * ddt(V(coil)) - V(tap);

        // second pole
        I(late) <+ V(late) - V(pk) + c_late * ddt(V(late));

        // second-order section
        I(r1) <+ t_sec * ddt(V(r1)) - V(r2);
        I(r2) <+ t_sec * ddt(V(r2)) - V(late) + V(r1) + V(r2) / q3p;

        // output
        V(outp) <+ vcmo + 0.5 * (V(late) + (1.0 / q3z - 1.0 / q3p) * V(r2));
        V(outn) <+ vcmo - 0.5 * (V(late) + (1.0 / q3z - 1.0 / q3p) * V(r2));
    end
endmodule
