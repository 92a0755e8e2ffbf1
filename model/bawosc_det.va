// ----------------------------------------------------------------------------
// bawosc_det.va: peak detector of the BAW oscillator
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module bawosc_det(xp, xn, det_en, det, vdd);
    input xp, xn, det_en, vdd;
    output det;
    electrical xp, xn, det_en, det, vdd;
    electrical peak;

    // threshold and latency
    parameter real trip         = 0.4     from (0:inf);
    parameter real latency      = 5e-9    from [0:inf);
    parameter real trip_soft    = 2e-3    from (0:inf);

    // The envelope lag takes 2 ns of the latency and smooths the rectified
    // ripple; the output lag takes the rest.
    parameter real envelope_tau = 2e-9    from (0:inf);
    parameter real output_r     = 1e3     from (0:inf);

    // logic threshold of DET_EN
    parameter real logic_half   = 0.6     from (0:inf);
    parameter real logic_soft   = 0.02    from (0:inf);

    real level, output_tau;

    analog begin
        output_tau = max(latency - envelope_tau, 50e-12) / ln(2);

        // envelope
        I(peak) <+ V(peak) - 0.5 * `M_PI * abs(V(xp, xn)) + envelope_tau * ddt(V(peak));

        // comparator, gated by DET_EN, and its output lag
        level = 0.25 * (1 + tanh((V(peak) - trip) / trip_soft))
                     * (1 + tanh((V(det_en) - logic_half) / logic_soft));
        I(det) <+ (V(det) - V(vdd) * level + output_tau * ddt(V(det))) / output_r;
    end
endmodule
