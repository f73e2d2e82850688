// -----------------------------------------------------------------------------
// pa_switch_va.va : class-E switch, behavioural model
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module pa_switch_va(d, g, s);
    inout d, g, s;
    electrical d, g, s;
    electrical a;

    // channel
    parameter real vth     = 0.8    from (-inf:inf);
    parameter real kp      = 0.1    from (0:inf);
    parameter real theta   = 0.0    from [0:inf);
    parameter real vc      = 1.0    from (0:inf);
    parameter real vsmooth = 0.04   from (0:inf);

    // gate charge, overlap to the drain and channel shared by both ends
    parameter real cgd     = 0.0    from [0:inf);
    parameter real cch     = 0.0    from [0:inf);

    // body diode, vss to drain
    parameter real isat    = 1e-14  from (0:inf);
    parameter real nd      = 1.0    from (0:inf);
    parameter real rd      = 1.0    from (0:inf);

    // drain charge
    parameter real clin    = 0.0    from [0:inf);
    parameter real cj0     = 0.0    from [0:inf);
    parameter real pb      = 0.8    from (0:inf);
    parameter real mj      = 0.5    from [0:1);
    parameter real fc      = 0.5    from [0:1);

    real vt, direction, vgs, vds, overdrive, vdsat, vde, ids, v, v0, c0, slope, q;

    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x / w > 40.0)
                softplus = x;
            else if (x / w < -40.0)
                softplus = w * exp(-40.0);
            else
                softplus = w * ln(1.0 + exp(x / w));
        end
    endfunction

    analog begin
        vt = $vt;

        // The lower of drain and source acts as the source, so the channel
        // also conducts when the drain is pulled below vss with the gate high.
        if (V(d, s) >= 0.0) begin
            direction = 1.0;
            vgs = V(g, s);
            vds = V(d, s);
        end else begin
            direction = -1.0;
            vgs = V(g, d);
            vds = V(s, d);
        end

        // square law with mobility degradation and velocity saturation
        overdrive = softplus(vgs - vth, vsmooth);
        vdsat = vc * (sqrt(1.0 + 2.0 * overdrive / vc) - 1.0);
        vde = vds / sqrt(1.0 + (vds / vdsat) * (vds / vdsat));
        ids = kp / (1.0 + theta * overdrive) * (overdrive - 0.5 * vde) * vde / (1.0 + vde / vc);
        I(d, s) <+ direction * ids;
        I(g, d) <+ ddt(cgd * V(g, d) + 0.5 * cch * overdrive);
        I(g, s) <+ ddt(0.5 * cch * overdrive);

        // body diode through its series resistance
        I(s, a) <+ V(s, a) / rd;
        I(a, d) <+ isat * (limexp(V(a, d) / (nd * vt)) - 1.0);

        // drain junction charge, linear below -fc pb, plus the linear part
        v = V(d, s);
        v0 = -fc * pb;
        if (v > v0)
            q = cj0 * pb / (1.0 - mj) * (pow(1.0 + v / pb, 1.0 - mj) - 1.0);
        else begin
            c0 = cj0 * pow(1.0 - fc, -mj);
            slope = -mj / pb * c0 / (1.0 - fc);
            q = cj0 * pb / (1.0 - mj) * (pow(1.0 - fc, 1.0 - mj) - 1.0)
                + c0 * (v - v0) + 0.5 * slope * (v - v0) * (v - v0);
        end
        I(d, s) <+ ddt(q + clin * v);
    end
endmodule
