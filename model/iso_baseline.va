`include "constants.vams"
`include "disciplines.vams"

module iso_baseline(in, out, vref, code0, code1, code2, init, ibp, ibn, ibl, vdd, vss);
    inout in, out, vref, code0, code1, code2, init, ibp, ibn, ibl, vdd, vss;
    electrical in, out, vref, code0, code1, code2, init, ibp, ibn, ibl, vdd, vss;
    electrical dif, pair, stage, lag, fwd, ota, sr, lpf, ref;

    // DIFFERENTIATOR
    (* type="instance" *) parameter real r_pz = 2.02e6 from (0:inf);
    (* type="instance" *) parameter real c_d = 0.143e-12 from (0:inf);
    (* type="instance" *) parameter real r_d = 35.8e3 from (0:inf);
    (* type="instance" *) parameter real c_dif = 79e-15 from [0:inf);         // pair input and wiring
    (* type="instance" *) parameter real c_in = 35e-15 from [0:inf);
    (* type="instance" *) parameter real vcm_level = 0.314;

    // FORWARD GAIN
    // Each stage's Rs bypass adds a zero and a pole above it, in Hz.
    (* type="instance" *) parameter real fwd_gain = 8.3 from (0:inf);         // at DC
    (* type="instance" *) parameter real pair_zero = 16.6e6 from (0:inf);     // first pair
    (* type="instance" *) parameter real pair_pole = 27.3e6 from (0:inf);
    (* type="instance" *) parameter real stage_zero = 13.4e6 from (0:inf);    // output stage
    (* type="instance" *) parameter real stage_pole = 37.2e6 from (0:inf);
    (* type="instance" *) parameter real fwd_pole = 254e6 from (0:inf);       // double, the rest of the path
    (* type="instance" *) parameter real r_out = 20.2e3 from (0:inf);
    (* type="instance" *) parameter real c_out = 120e-15 from [0:inf);        // without the external load
    (* type="instance" *) parameter real c_miller = 4.3e-15 from [0:inf);     // out to ota
    (* type="instance" *) parameter real out_level = 0.902;
    (* type="instance" *) parameter real fwd_offset = 0.0;                    // dif minus ref at rest
    (* type="instance" *) parameter real rail_width = 0.05 from (0:inf);      // out's approach to the rails

    // BLR OTA
    (* type="instance" *) parameter real ota_gm = 167e-6 from (0:inf);
    (* type="instance" *) parameter real ota_current = 16.4e-6 from (0:inf);
    (* type="instance" *) parameter real r_ota = 160e3 from (0:inf);
    (* type="instance" *) parameter real c_ota = 63e-15 from [0:inf);
    (* type="instance" *) parameter real ota_level = 0.741;
    (* type="instance" *) parameter real ota_offset = 0.0018;                 // out minus vref at rest
    (* type="instance" *) parameter real ota_low = 0.237;
    (* type="instance" *) parameter real ota_high = 1.79;
    (* type="instance" *) parameter real ota_knee = 0.04 from (0:inf);
    (* type="instance" *) parameter real c_triode = 32e-15 from [0:inf);      // added out to ota in triode
    (* type="instance" *) parameter real triode_vgd = 0.664;                  // out minus ota at half of it
    (* type="instance" *) parameter real triode_width = 0.039 from (0:inf);

    // SLEW STAGE
    (* type="instance" *) parameter real slew_gm = 6.2e-6 from (0:inf);
    (* type="instance" *) parameter real slew_up = 1.97e-6 from (0:inf);      // current limit
    (* type="instance" *) parameter real slew_down = 0.98e-6 from (0:inf);    // quiescent current
    (* type="instance" *) parameter real r_sr = 145e3 from (0:inf);
    (* type="instance" *) parameter real c_sr = 47e-15 from [0:inf);
    (* type="instance" *) parameter real sr_level = 0.681;

    // LOWPASS FOLLOWER
    (* type="instance" *) parameter real follower_current = 10e-9 from (0:inf);
    (* type="instance" *) parameter real follower_slope = 0.059 from (0:inf); // V per e-fold
    (* type="instance" *) parameter real follower_vsg = 0.396;
    (* type="instance" *) parameter real c_lpf_fixed = 3.02e-12 from (0:inf);
    (* type="instance" *) parameter real c_lpf_step = 0.428e-12 from [0:inf);
    (* type="instance" *) parameter real r_init = 10e3 from (0:inf);

    // LEVEL SHIFT
    (* type="instance" *) parameter real shift_gain = 0.70 from (0:inf);
    (* type="instance" *) parameter real r_shift = 11.4e3 from (0:inf);
    (* type="instance" *) parameter real c_ref = 1.02e-12 from [0:inf);
    (* type="instance" *) parameter real ref_level = 0.324;
    (* type="instance" *) parameter real lpf_level = 1.077;

    // BIAS PINS
    // The pins only need a plausible level for the bench's current sources.
    (* type="instance" *) parameter real r_ibp = 70e3 from (0:inf);
    (* type="instance" *) parameter real r_ibn = 600e3 from (0:inf);
    (* type="instance" *) parameter real r_ibl = 50e6 from (0:inf);

    real drive, swing, slew_drive, slew_current, follower, released, half, bank;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                softplus = x + width * ln(1 + exp(-x / width));
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog begin
        half = 0.5 * V(vdd, vss);

        // DIFFERENTIATOR
        I(in, dif) <+ V(in, dif) / r_pz + c_d * ddt(V(in, dif));
        I(in, vss) <+ c_in * ddt(V(in, vss));
        I(dif, vss) <+ (V(dif, vss) - vcm_level) / r_d + c_dif * ddt(V(dif, vss));

        // FORWARD GAIN
        // pair and stage carry the swing behind each stage's zero-pole pair, and
        // fwd the open-circuit output swing behind the double pole. Two equal
        // poles stand for the stages' further poles, which delay the pulse by
        // about a nanosecond and matter to the restorer's timing.
        drive = fwd_gain * (V(dif, ref) - fwd_offset);
        I(pair, vss) <+ V(pair, vss) - drive - ddt(drive) / (2 * `M_PI * pair_zero);
        I(pair, vss) <+ ddt(V(pair, vss)) / (2 * `M_PI * pair_pole);
        I(stage, vss) <+ V(stage, vss) - V(pair, vss) - ddt(V(pair, vss)) / (2 * `M_PI * stage_zero);
        I(stage, vss) <+ ddt(V(stage, vss)) / (2 * `M_PI * stage_pole);
        I(lag, vss) <+ V(lag, vss) - V(stage, vss) + ddt(V(lag, vss)) / (2 * `M_PI * fwd_pole);
        I(fwd, vss) <+ V(fwd, vss) - V(lag, vss) + ddt(V(fwd, vss)) / (2 * `M_PI * fwd_pole);
        swing = out_level + V(fwd, vss);
        swing = swing - softplus(swing - V(vdd, vss), rail_width) + softplus(-swing, rail_width);
        I(out, vss) <+ (V(out, vss) - swing) / r_out + c_out * ddt(V(out, vss));

        // The out-side pair device enters triode as ota falls toward its low
        // limit, and about half its channel then appears from out to ota. The
        // charge is a softplus of the gate-drain voltage, so it is conserved.
        I(out, ota) <+ ddt(c_miller * V(out, ota) + c_triode * softplus(V(out, ota) - triode_vgd, triode_width));

        // BLR OTA
        I(ota, vss) <+ ota_current * tanh(ota_gm * (V(out, vref) - ota_offset) / ota_current);
        I(ota, vss) <+ (V(ota, vss) - ota_level) / r_ota + c_ota * ddt(V(ota, vss));

        // The output stops where the out-side device leaves saturation (low)
        // and where the mirror device does (high).
        I(ota, vss) <+ ota_current * (limexp((V(ota, vss) - ota_high) / ota_knee)
                                     - limexp((ota_low - V(ota, vss)) / ota_knee));

        // SLEW STAGE
        // The limiter caps the stage's current at slew_up, and the current cannot
        // fall below zero, so the two directions have different limits.
        slew_drive = slew_gm * (ota_level - V(ota, vss));
        if (slew_drive > 0)
            slew_current = slew_down + (slew_up - slew_down) * tanh(slew_drive / (slew_up - slew_down));
        else
            slew_current = slew_down + slew_down * tanh(slew_drive / slew_down);
        I(sr, vss) <+ slew_down + (V(sr, vss) - sr_level) / r_sr - slew_current;
        I(sr, vss) <+ c_sr * ddt(V(sr, vss));

        // LOWPASS FOLLOWER
        // While init is high the drain switch is open and lpf is held at vdd.
        released = 0.5 * (1 - tanh((V(init, vss) - half) / 0.05));
        follower = follower_current * limexp((V(lpf, sr) - follower_vsg) / follower_slope);
        I(lpf, vss) <+ released * follower - follower_current;
        I(lpf, vdd) <+ (1 - released) * V(lpf, vdd) / r_init;

        bank = 0.5 * (1 + tanh((V(code0, vss) - half) / 0.05))
             + 1.0 * (1 + tanh((V(code1, vss) - half) / 0.05))
             + 2.0 * (1 + tanh((V(code2, vss) - half) / 0.05));
        I(lpf, vss) <+ ddt((c_lpf_fixed + bank * c_lpf_step) * V(lpf, vss));

        // LEVEL SHIFT
        I(ref, vss) <+ (V(ref, vss) - ref_level - shift_gain * (V(lpf, vss) - lpf_level)) / r_shift;
        I(ref, vss) <+ c_ref * ddt(V(ref, vss));

        // BIAS PINS
        I(vdd, ibp) <+ V(vdd, ibp) / r_ibp;
        I(ibn, vss) <+ V(ibn, vss) / r_ibn;
        I(vdd, ibl) <+ V(vdd, ibl) / r_ibl;
    end
endmodule
