// bucosc envelope model

`include "constants.vams"
`include "disciplines.vams"

module bucosc_env(en, amplitude, control, bias);
    input en;
    output amplitude, control, bias;
    electrical en, amplitude, control, bias;
    electrical a, c;

    // coil and sustaining device
    parameter real q = 10 from [1:inf);
    parameter real n_0 = 1.75 from (0:inf);
    parameter real n_slope = 0.44;
    parameter real n_reference = 250e-6 from (0:inf);
    parameter real ibcrit_0 = 50e-6;
    parameter real ibcrit_1 = 100e-6;
    parameter real ibcrit_2 = 100e-6;
    parameter real tau_env = 5e-9 from (0:inf);
    parameter real kick = 1e-3 from [0:inf);

    // detector and replica
    parameter real coupling = 0.9 from (0:inf);
    parameter real n_detector = 1.3 from (0:inf);
    parameter real offset_detector = 30e-3;

    // OTA into the loop capacitor
    parameter real gm_ota = 35e-6 from (0:inf);
    parameter real i_ota = 5e-6 from (0:inf);
    parameter real r_ota = 1e6 from (0:inf);
    parameter real v_ota = 0.57;
    parameter real c_loop = 1.5e-12 from (0:inf);

    // control stage and mirror
    parameter real v_ref = 0.57;
    parameter real i_keep = 10e-6 from [0:inf);
    parameter real i_full = 1.3e-3 from (0:inf);
    parameter real n_control = 1.5 from (0:inf);
    parameter real steer_ratio = 2 from (0:inf);

    // standby preset and enable
    parameter real v_preset = 0.73;
    parameter real r_preset = 20e3 from (0:inf);
    parameter real v_enable = 0.6;
    parameter real v_edge = 20e-3 from (0:inf);

    real ut, run, loss, ibcrit, n, x, ib, xd, drop, v_in, i_out;

    // Bessel mantissas, Abramowitz and Stegun 9.8.1 to 9.8.4
    analog function real i0_part;
        input x;
        real x, t;
        begin
            if (x <= 3.75) begin
                t = (x / 3.75) * (x / 3.75);
                i0_part = 1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492
                    + t * (0.2659732 + t * (0.0360768 + t * 0.0045813)))));
            end else begin
                t = 3.75 / x;
                i0_part = 0.39894228 + t * (0.01328592 + t * (0.00225319 + t * (-0.00157565
                    + t * (0.00916281 + t * (-0.02057706 + t * (0.02635537 + t * (-0.01647633
                    + t * 0.00392377)))))));
            end
        end
    endfunction

    analog function real i1_part;
        input x;
        real x, t;
        begin
            if (x <= 3.75) begin
                t = (x / 3.75) * (x / 3.75);
                i1_part = 0.5 + t * (0.87890594 + t * (0.51498869 + t * (0.15084934
                    + t * (0.02658733 + t * (0.00301532 + t * 0.00032411)))));
            end else begin
                t = 3.75 / x;
                i1_part = 0.39894228 + t * (-0.03988024 + t * (-0.00362018 + t * (0.00163801
                    + t * (-0.01031555 + t * (0.02282967 + t * (-0.02895312 + t * (0.01787654
                    + t * -0.00420059)))))));
            end
        end
    endfunction

    // 2 I1(x) / (x I0(x))
    analog function real describing;
        input x;
        real x;
        begin
            if (x <= 3.75)
                describing = 2.0 * i1_part(x) / i0_part(x);
            else
                describing = 2.0 * i1_part(x) / (x * i0_part(x));
        end
    endfunction

    // ln I0(x)
    analog function real log_i0;
        input x;
        real x;
        begin
            if (x <= 3.75)
                log_i0 = ln(i0_part(x));
            else
                log_i0 = x - 0.5 * ln(x) + ln(i0_part(x));
        end
    endfunction

    analog begin
        ut = $vt;
        run = 0.5 * (1.0 + tanh((V(en) - v_enable) / v_edge));

        // bias current, bounded at full-on
        ib = run * (i_keep + i_full / (1.0 + steer_ratio * limexp(-(V(c) - v_ref) / (n_control * ut))));

        // tank envelope
        loss = 10.0 / q;
        ibcrit = ibcrit_0 + ibcrit_1 * loss + ibcrit_2 * loss * loss;
        n = n_0 + n_slope * ln(ibcrit / n_reference);
        x = abs(V(a)) / (n * ut);
        // The enable step lifts A by kick at once, as the reservoir's current step kicks the tank.
        I(a) <+ ddt(tau_env * V(a)) - V(a) * (ib * describing(x) / ibcrit - 1.0) - ddt(tau_env * kick * run);

        // detector law against the replica and offset
        xd = coupling * abs(V(a)) / (n_detector * ut);
        drop = n_detector * ut * log_i0(xd);
        v_in = offset_detector - drop;

        // OTA into the loop capacitor, preset in standby
        i_out = i_ota * tanh(gm_ota * v_in / i_ota) - (V(c) - v_ota) / r_ota;
        I(c) <+ ddt(c_loop * V(c)) - run * i_out - (1.0 - run) * (v_preset - V(c)) / r_preset;

        // outputs
        V(amplitude) <+ V(a);
        V(control) <+ V(c);
        V(bias) <+ ib;
    end
endmodule
