// ==========================================================================
// rx_gain.va    behavioural model of the receive gain stage
// ==========================================================================

`include "constants.vams"
`include "disciplines.vams"

module rx_gain_model (inp, inn, outp, outn, vcm_ref, vdd, vss);
    inout inp, inn, outp, outn, vcm_ref, vdd, vss;
    electrical inp, inn, outp, outn, vcm_ref, vdd, vss;

    // Pole-pair states, their derivative and the common mode
    electrical pole, slope, cm;

    // ----------------------------------------------------------------------
    // Parameters, fitted at each corner by model/fit.py
    // ----------------------------------------------------------------------
    parameter real a0     = 3.0    from (0:inf);   // differential gain, V/V
    parameter real v_lim  = 0.3    from (0:inf);   // input limiting scale, V
    parameter real f_p    = 2.0e9  from (0:inf);   // pole-pair frequency, Hz
    parameter real q_p    = 0.6    from (0:inf);   // pole-pair quality factor
    parameter real f_z    = 3.0e9  from (0:inf);   // zero, Hz
    parameter real f_cm   = 100e6  from (0:inf);   // common-mode pole, Hz
    parameter real c_in   = 50e-15 from [0:inf);   // input capacitance, each side, F
    parameter real r_in   = 1e9    from (0:inf);   // input resistance, each side, ohm
    parameter real r_out  = 700    from (0:inf);   // output resistance, each side, ohm
    parameter real i_vdd  = 2.5e-3 from [0:inf);   // supply current, A

    real w_p, w_z, w_cm, x, y;

    analog begin
        w_p  = `M_TWO_PI * f_p;
        w_z  = `M_TWO_PI * f_z;
        w_cm = `M_TWO_PI * f_cm;

        // Input
        I(inp, vss) <+ V(inp, vss) / r_in + c_in * ddt(V(inp, vss));
        I(inn, vss) <+ V(inn, vss) / r_in + c_in * ddt(V(inn, vss));

        // Limiting
        x = a0 * v_lim * tanh(V(inp, inn) / v_lim);

        // Pole pair: x = u + u' / (q_p w_p) + u'' / w_p^2, with slope = u' / w_p.
        // Each state is a node held by a unit conductance to vss.
        I(slope, vss) <+ V(slope, vss) - ddt(V(pole, vss)) / w_p;
        I(pole, vss)  <+ V(pole, vss) + V(slope, vss) / q_p + ddt(V(slope, vss)) / w_p - x;

        // Zero: y = u + u' / w_z
        y = V(pole, vss) + V(slope, vss) * w_p / w_z;

        // Common mode follows vcm_ref through its own pole
        I(cm, vss) <+ V(cm, vss) - V(vcm_ref, vss) + ddt(V(cm, vss)) / w_cm;

        // Outputs
        I(outp, vss) <+ (V(outp, vss) - V(cm, vss) - y / 2) / r_out;
        I(outn, vss) <+ (V(outn, vss) - V(cm, vss) + y / 2) / r_out;

        // Supply
        I(vdd, vss) <+ i_vdd;
    end
endmodule
