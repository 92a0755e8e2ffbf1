// ----------------------------------------------------------------------------
// bawosc_amp.va: sustaining amplifier of the BAW oscillator
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module bawosc_amp(xp, xn, en, boost);
    inout xp, xn;
    input en, boost;
    electrical xp, xn, en, boost;
    electrical bias, blend, envelope, slow;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // conductance, limit current and limiting shape, nominal and boost
    parameter real g_nominal     = 1.0e-3   from (0:inf);
    parameter real g_boost       = 2.0e-3   from (0:inf);
    parameter real limit_nominal = 0.3e-3   from (0:inf);
    parameter real limit_boost   = 0.9e-3   from (0:inf);
    parameter real shape_nominal = 2.0      from [0.5:20];
    parameter real shape_boost   = 2.0      from [0.5:20];

    // capacitance and loss across the pads, and the loss while off
    parameter real c_nominal     = 0.3e-12  from [0:inf);
    parameter real c_boost       = 0.3e-12  from [0:inf);
    parameter real loss          = 1.0e-3   from [0:inf);
    parameter real g_off         = 0.2e-3   from [0:inf);

    // bias start-up, boost blend and limiting lag
    parameter real enable_tau    = 100e-9   from (0:inf);
    parameter real enable_width  = 0.1      from (0:1];
    parameter real boost_tau     = 10e-9    from (0:inf);
    parameter real limit_tau     = 20e-9    from (0:inf);

    // Gate coupling corner. Without it the negative conductance would hold
    // down to dc and run away across the resonator's capacitors.
    parameter real coupling_tau  = 0.25e-9  from (0:inf);

    // logic threshold of EN and BOOST
    parameter real logic_half    = 0.6      from (0:inf);
    parameter real logic_soft    = 0.02     from (0:inf);

    real v, on, blend_level, g, limit, shape, c, amplitude;

    analog begin
        v = V(xp, xn);

        // enable and boost through their lags
        I(bias)  <+ V(bias) - 0.5 * (1 + tanh((V(en) - logic_half) / logic_soft))
                    + enable_tau * ddt(V(bias));
        I(blend) <+ V(blend) - 0.5 * (1 + tanh((V(boost) - logic_half) / logic_soft))
                    + boost_tau * ddt(V(blend));

        on          = 0.5 * (1 + tanh((V(bias) - 0.5) / enable_width));
        blend_level = V(blend);
        g     = g_nominal + (g_boost - g_nominal) * blend_level;
        limit = limit_nominal + (limit_boost - limit_nominal) * blend_level;
        shape = shape_nominal + (shape_boost - shape_nominal) * blend_level;
        c     = c_nominal + (c_boost - c_nominal) * blend_level;

        // coupling high-pass
        I(slow) <+ V(slow) - v + coupling_tau * ddt(V(slow));

        // The limiting reads the peak amplitude through a lag. A sine of
        // amplitude A has a rectified mean of 2A/pi.
        I(envelope) <+ V(envelope) - 0.5 * `M_PI * abs(v)
                       + limit_tau * ddt(V(envelope));
        amplitude = max(V(envelope), 0);

        I(xp, xn) <+ on * (-g * (v - V(slow)) / pow(1 + pow(g * amplitude / limit, shape), 1 / shape)
                           + loss * v)
                     + (1 - on) * g_off * v + ddt(c * v);
    end
endmodule
