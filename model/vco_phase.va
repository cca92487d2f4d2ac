// VCO phase model

`include "constants.vams"
`include "disciplines.vams"

// Smooth logic level of a pin, 0 or 1
`define level(pin) (0.5*(1 + tanh((V(pin, vss) - 0.5*supply)/0.05)))

module vco_phase(vtune, band0, band1, band2, tail0, tail1, tail2, tail3, amp_en,
                 fb, vp, vn, amp_ok, vdd, vss);
    input vtune, band0, band1, band2, tail0, tail1, tail2, tail3, amp_en;
    output fb, vp, vn, amp_ok;
    inout vdd, vss;
    electrical vtune, band0, band1, band2, tail0, tail1, tail2, tail3, amp_en;
    electrical fb, vp, vn, amp_ok, vdd, vss;

    // Phase of fb in radians. It is integrated directly, not as a rotating
    // vector, because the trapezoidal rule runs a rotation slow by (omega h)^2/12,
    // which at 50 steps a cycle is about 4 MHz at the VCO.
    electrical phase;

    // Band table: frequency at each band's lock voltage, and the gain and
    // curvature of its curve about it
    parameter real flock_0 = 3.2e9 from (0:inf);
    parameter real flock_1 = 3.2e9 from (0:inf);
    parameter real flock_2 = 3.2e9 from (0:inf);
    parameter real flock_3 = 3.2e9 from (0:inf);
    parameter real flock_4 = 3.2e9 from (0:inf);
    parameter real flock_5 = 3.2e9 from (0:inf);
    parameter real flock_6 = 3.2e9 from (0:inf);
    parameter real flock_7 = 3.2e9 from (0:inf);
    parameter real vlock_0 = 0.9;
    parameter real vlock_1 = 0.9;
    parameter real vlock_2 = 0.9;
    parameter real vlock_3 = 0.9;
    parameter real vlock_4 = 0.9;
    parameter real vlock_5 = 0.9;
    parameter real vlock_6 = 0.9;
    parameter real vlock_7 = 0.9;
    parameter real kvco_0 = -122e6;
    parameter real kvco_1 = -122e6;
    parameter real kvco_2 = -122e6;
    parameter real kvco_3 = -122e6;
    parameter real kvco_4 = -122e6;
    parameter real kvco_5 = -122e6;
    parameter real kvco_6 = -122e6;
    parameter real kvco_7 = -122e6;
    parameter real kvco2_0 = 0;
    parameter real kvco2_1 = 0;
    parameter real kvco2_2 = 0;
    parameter real kvco2_3 = 0;
    parameter real kvco2_4 = 0;
    parameter real kvco2_5 = 0;
    parameter real kvco2_6 = 0;
    parameter real kvco2_7 = 0;

    // Tail code at which amp_ok trips in each band
    parameter real trip_0 = 8;
    parameter real trip_1 = 8;
    parameter real trip_2 = 8;
    parameter real trip_3 = 8;
    parameter real trip_4 = 8;
    parameter real trip_5 = 8;
    parameter real trip_6 = 8;
    parameter real trip_7 = 8;

    parameter integer ndiv = 32 from [1:inf);
    parameter real fmin = 0.5e9 from (0:inf);
    parameter real phase0 = 0;
    parameter real sharpness = 90 from (0:inf);
    parameter real swing = 0.8 from [0:inf);
    parameter real edge_step = 0.5e-12 from [0:inf);
    parameter real edge_window = 1e-9 from [0:inf);

    real supply, b0, b1, b2, w0, w1, w2, w3, w4, w5, w6, w7;
    real flock, vlock, kvco, kvco2, trip, code, enable;
    real dv, fvco, omega, sine, cosine, wrapped;

    analog begin
        supply = V(vdd, vss);

        // Blend the band table by the band bits, exact at settled levels
        b0 = `level(band0);
        b1 = `level(band1);
        b2 = `level(band2);
        w0 = (1 - b2)*(1 - b1)*(1 - b0);
        w1 = (1 - b2)*(1 - b1)*b0;
        w2 = (1 - b2)*b1*(1 - b0);
        w3 = (1 - b2)*b1*b0;
        w4 = b2*(1 - b1)*(1 - b0);
        w5 = b2*(1 - b1)*b0;
        w6 = b2*b1*(1 - b0);
        w7 = b2*b1*b0;
        flock = w0*flock_0 + w1*flock_1 + w2*flock_2 + w3*flock_3
            + w4*flock_4 + w5*flock_5 + w6*flock_6 + w7*flock_7;
        vlock = w0*vlock_0 + w1*vlock_1 + w2*vlock_2 + w3*vlock_3
            + w4*vlock_4 + w5*vlock_5 + w6*vlock_6 + w7*vlock_7;
        kvco = w0*kvco_0 + w1*kvco_1 + w2*kvco_2 + w3*kvco_3
            + w4*kvco_4 + w5*kvco_5 + w6*kvco_6 + w7*kvco_7;
        kvco2 = w0*kvco2_0 + w1*kvco2_1 + w2*kvco2_2 + w3*kvco2_3
            + w4*kvco2_4 + w5*kvco2_5 + w6*kvco2_6 + w7*kvco2_7;
        trip = w0*trip_0 + w1*trip_1 + w2*trip_2 + w3*trip_3
            + w4*trip_4 + w5*trip_5 + w6*trip_6 + w7*trip_7;

        // Tuning curve, floored smoothly at fmin
        dv = V(vtune, vss) - vlock;
        fvco = flock + kvco*dv + kvco2*dv*dv - fmin;
        fvco = fmin + 0.5*(fvco + sqrt(fvco*fvco + 1e-4*fmin*fmin));
        omega = `M_TWO_PI*fvco/ndiv;

        // Integrate phase; hold the start phase through the operating point,
        // since an OSDI flag for static analysis is not raised during the
        // transient operating point
        I(phase) <+ ddt(1e-12*V(phase));
        if ($abstime > 0)
            I(phase) <+ -1e-12*omega;
        else
            I(phase) <+ 1e-3*(V(phase) - phase0);

        // Divided clock, rising where the phase crosses a whole cycle
        sine = sin(V(phase));
        cosine = cos(V(phase));
        V(fb, vss) <+ 0.5*supply*(1 + tanh(sharpness*sine));

        // Shrink the step towards each rising fb edge, halving the phase left
        // at each point, because the PFD's adc_bridge sees a crossing only at
        // the next time point
        wrapped = atan2(sine, cosine);
        if (edge_step > 0 && abs(wrapped) < omega*edge_window)
            $bound_step(max(edge_step, 0.5*abs(wrapped)/omega));

        // Full-rate differential output, rising with fb
        V(vp, vss) <+ 0.5*supply + 0.5*swing*tanh(4*sin(ndiv*V(phase)));
        V(vn, vss) <+ 0.5*supply - 0.5*swing*tanh(4*sin(ndiv*V(phase)));

        // Amplitude flag, set from the band's trip code while the detector is enabled
        code = `level(tail0) + 2*`level(tail1) + 4*`level(tail2) + 8*`level(tail3);
        enable = `level(amp_en);
        V(amp_ok, vss) <+ supply*enable*0.5*(1 + tanh((code - trip + 0.5)/0.1));
    end
endmodule
