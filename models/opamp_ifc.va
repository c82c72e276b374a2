// opamp_ifc behavioural model

`include "disciplines.vams"
`include "constants.vams"

module opamp_ifc_va(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical first, pair, slope;

    // Small signal: DC gain, dominant pole, one real zero and a pair
    parameter real a0 = 5000 from (0:inf);
    parameter real f1 = 2500 from (0:inf);
    parameter real fz = 1e12 from (-inf:inf) exclude 0;
    parameter real fn = 40e6 from (0:inf);
    parameter real q = 1.0 from (0:inf);

    // Large signal: input offset, slew limits, output swing, supply current
    parameter real vos = 0;
    parameter real sr_rise = 8e6 from (0:inf);
    parameter real sr_fall = 8e6 from (0:inf);
    parameter real vlow = 0.05;
    parameter real vhigh = 1.75;
    parameter real vmid = 0.9;
    parameter real idd = 80e-6;
    parameter real rout = 1 from (0:inf);

    real rate, wn, wz, y, centre, span;

    analog begin
        // First stage: a leaky integrator whose rate of change is clipped to the slew limits
        rate = `M_TWO_PI * f1 * (a0 * (V(inp, inn) + vos) - V(first));
        rate = min(max(rate, -sr_fall), sr_rise);
        I(first) <+ ddt(V(first)) - rate;

        // Non-dominant pair and zero: y = (1 + s/wz) / (1 + s/(wn q) + s^2/wn^2) of the first stage
        wn = `M_TWO_PI * fn;
        wz = `M_TWO_PI * fz;
        I(slope) <+ V(slope) - ddt(V(pair));
        I(pair) <+ V(pair) + V(slope) / (wn * q) + ddt(V(slope)) / (wn * wn) - V(first);
        y = V(pair) + V(slope) / wz;

        // Output between its swing limits, through a small resistance
        centre = (vlow + vhigh) / 2;
        span = (vhigh - vlow) / 2;
        I(out, vss) <+ (V(out, vss) - centre - span * tanh((vmid + y - centre) / span)) / rout;

        // Supply current
        I(vdd, vss) <+ idd;
    end
endmodule
