// griva_opamp_model: behavioural model of the GRIVA op-amp core, fitted per corner

`include "constants.vams"
`include "disciplines.vams"

module griva_opamp_model(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss;
    electrical dominant, second, slope, lead, bias;

    // gain, poles and zero; fz < 0 puts the zero in the right half-plane
    parameter real a0 = 2000 from (1:inf);
    parameter real gbw = 20e6 from (0:inf);
    parameter real fp2 = 70e6 from (0:inf);
    parameter real fz = -300e6 exclude 0;

    // the second pole and the zero move with the output level: fp2 (1 + fp2_slope (v - vmid)),
    // and 1 / fz scaled by (1 + fz_slope (v - vmid)), both per volt
    parameter real fp2_slope = 0;
    parameter real fz_slope = 0;

    // slewing by edge, of the input transconductance and of the output stage
    parameter real slew_rise = 20e6 from (0:inf);
    parameter real slew_fall = 20e6 from (0:inf);
    parameter real out_slew_rise = 1e9 from (0:inf);
    parameter real out_slew_fall = 1e9 from (0:inf);

    // static transfer about vmid
    parameter real vos = 0;
    parameter real vmid = 0.8;
    parameter real square = 0;
    parameter real cubic = 0;
    parameter real vhigh = 1.6;
    parameter real whigh = 0.05 from (0:inf);
    parameter real vlow = 0.25;
    parameter real wlow = 0.1 from (0:inf);

    // bias line: an output step kicks the current sources' gate line, which recovers with
    // tau_bias and meanwhile shifts the input offset by bias_kick per volt of the step
    parameter real bias_kick = 0;
    parameter real tau_bias = 100e-9 from (0:inf);
    // inverting input: to ground, and to the non-inverting input through the pair
    parameter real cin = 0 from [0:inf);
    parameter real cdiff = 0 from [0:inf);

    // Internal nodes carry volts. Each branch is scaled by one conductance and one time unit
    // so that the solver sees currents of a usual size.
    localparam real unit_g = 1e-3;
    localparam real unit_t = 1e-9;

    // The second pole is held above this fraction of fp2 however far the level moves.
    localparam real fp2_floor = 0.25;

    // Walls continue as straight lines past this argument, so a Newton step far past a
    // rail cannot overflow.
    localparam real wall_limit = 40;

    real wu, level, tau2, tauz, vid, limit, drive, u, high, low, shape, lag, rate;

    analog function real wall;
        input x;
        real x;
        begin
            if (x > wall_limit)
                wall = exp(wall_limit) * (1 + x - wall_limit);
            else
                wall = exp(x);
        end
    endfunction

    analog begin
        wu = `M_TWO_PI * gbw;
        level = V(dominant, vss) - vmid;
        tau2 = 1 / (`M_TWO_PI * fp2 * max(1 + fp2_slope * level, fp2_floor));
        tauz = (1 + fz_slope * level) / (`M_TWO_PI * fz);

        // input transconductance, tanh-limited at the slew rate of each edge
        vid = V(inp, vss) - V(inn, vss) - vos - bias_kick * V(bias, vss);
        limit = vid > 0 ? slew_rise : slew_fall;
        drive = limit * tanh(wu * vid / limit);

        // input-referred static transfer F(v)
        u = V(dominant, vss) - vmid;
        high = whigh * (wall((V(dominant, vss) - vhigh) / whigh) - wall((vmid - vhigh) / whigh));
        low = wlow * (wall((vlow - V(dominant, vss)) / wlow) - wall((vlow - vmid) / wlow));
        shape = u + square * u * u + cubic * u * u * u + high - low;

        // dominant pole: dv/dt = drive - (wu / a0) F(v)
        I(dominant, vss) <+ unit_g * unit_t * (ddt(V(dominant, vss)) - drive + wu / a0 * shape);

        // second pole, tanh-limited at the output stage's slew rate: tau2 dv2/dt = v1 - v2 when small
        lag = V(dominant, vss) - V(second, vss);
        rate = lag > 0 ? out_slew_rise : out_slew_fall;
        I(second, vss) <+ unit_g * unit_t * (ddt(V(second, vss)) - rate * tanh(lag / (tau2 * rate)));

        // zero: out = v2 + tauz dv2/dt, with dv2/dt (times unit_t) on its own node, since
        // tauz moves with the level and a product with ddt cost the solver thirty times the steps
        I(slope, vss) <+ unit_g * (V(slope, vss) - ddt(unit_t * V(second, vss)));
        I(lead, vss) <+ unit_g * (V(lead, vss) - tauz / unit_t * V(slope, vss));
        V(out, vss) <+ V(second, vss) + V(lead, vss);

        // bias line: the output high-passed with tau_bias
        I(bias, vss) <+ unit_g * (V(bias, vss) + ddt(tau_bias * (V(bias, vss) - V(second, vss))));
        // inverting input capacitance
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(inp, inn) <+ ddt(cdiff * V(inp, inn));
    end
endmodule
