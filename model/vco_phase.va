// VCO phase model

`include "constants.vams"
`include "disciplines.vams"

module vco_phase(vtune, fb, vp, vn, vdd, vss);
    input vtune;
    output fb, vp, vn;
    inout vdd, vss;
    electrical vtune, fb, vp, vn, vdd, vss;

    // Phase of fb as a unit vector, so the state stays bounded over long runs
    electrical x, y;

    parameter real f0 = 3.2e9 from (0:inf);
    parameter real kvco = -122e6;
    parameter real kvco2 = 0;
    parameter real vmid = 0.9;
    parameter integer ndiv = 32 from [1:inf);
    parameter real fmin = 0.5e9 from (0:inf);
    parameter real phase0 = 0;
    parameter real sharpness = 90 from (0:inf);
    parameter real swing = 0.8 from [0:inf);
    parameter real restore = 0.05 from (0:1];
    parameter real edge_step = 0.5e-12 from [0:inf);
    parameter real edge_window = 200e-12 from [0:inf);

    real dv, fvco, omega, rate, radius2, sine, theta, supply;

    analog begin
        // Tuning curve, floored smoothly at fmin
        dv = V(vtune, vss) - vmid;
        fvco = f0 + kvco*dv + kvco2*dv*dv - fmin;
        fvco = fmin + 0.5*(fvco + sqrt(fvco*fvco + 1e-4*fmin*fmin));
        omega = `M_TWO_PI*fvco/ndiv;

        // Rotate (x, y) at omega and pull its radius back to 1
        radius2 = V(x)*V(x) + V(y)*V(y);
        rate = restore*`M_TWO_PI*f0/ndiv*(1 - radius2);
        I(x) <+ ddt(1e-12*V(x));
        I(y) <+ ddt(1e-12*V(y));

        // Hold the start phase through the operating point; an OSDI flag for
        // static analysis is not raised during the transient operating point
        if ($abstime > 0) begin
            I(x) <+ 1e-12*(omega*V(y) - rate*V(x));
            I(y) <+ -1e-12*(omega*V(x) + rate*V(y));
        end else begin
            I(x) <+ 1e-3*(V(x) - cos(phase0));
            I(y) <+ 1e-3*(V(y) - sin(phase0));
        end

        // Divided clock, rising where the phase crosses zero
        supply = V(vdd, vss);
        sine = V(y)/sqrt(radius2 + 1e-6);
        V(fb, vss) <+ 0.5*supply*(1 + tanh(sharpness*sine));

        // Bound the step around each rising fb edge, because the PFD's
        // adc_bridge sees a crossing only at the next time point
        theta = atan2(V(y), V(x));
        if (edge_step > 0 && abs(theta) < omega*edge_window)
            $bound_step(edge_step);

        // Full-rate differential output, rising with fb
        V(vp, vss) <+ 0.5*supply + 0.5*swing*tanh(4*sin(ndiv*theta));
        V(vn, vss) <+ 0.5*supply - 0.5*swing*tanh(4*sin(ndiv*theta));
    end
endmodule
