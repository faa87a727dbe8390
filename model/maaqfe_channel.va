// maaqfe channel model

`include "constants.vams"
`include "disciplines.vams"

module maaqfe_channel(vdd, vddd, vss, in, shaped, hit, vth, test_level, inj_small, inj_big, noise);
    inout vdd, vddd, vss, in, shaped, hit, vth, test_level, inj_small, inj_big, noise;
    electrical vdd, vddd, vss, in, shaped, hit, vth, test_level, inj_small, inj_big, noise;
    electrical out, amp, pz, ga, decision, plate_small, plate_big;

    // Defaults are the typical corner's fit (signoff sim signoff/maaqfe.toml model --corner tt,
    // extracted CSA core); the model bench passes every corner's own.

    // CSA
    parameter real cf = 201.5e-15 from (0:inf);        // feedback capacitance (Cf)
    parameter real cin = 4.18e-12 from [0:inf);        // amplifier's own input capacitance
    parameter real a0 = 3493 from (0:inf);             // open-loop gain in the shaper's band
    parameter real gbw = 186.5e6 from (0:inf);         // gain-bandwidth product, Hz
    parameter real vsg = 0.301 from (0:inf);           // input level below VDD
    parameter real out_min = 0.05 from [0:inf);        // lowest CSA output above VSS
    parameter real input_current = 26e-12;             // drawn from the input by the input device

    // subthreshold reset (Mf) and pole-zero copy (Mpz, npz copies of Mf)
    parameter real i0 = 282e-12 from (0:inf);          // saturation current of Mf
    parameter real npz = 20.04 from (0:inf);           // Cpz / Cf and Mpz / Mf
    parameter real cpz_stray = 93e-15 from [0:inf);    // pz to ground: wiring, junctions, R1's own
    parameter real isw = 0.47e-12 from [0:inf);        // recovery switch, extrapolated to zero drop
    parameter real vsw = 26.3e-3 from (0:inf);         // its e-fold in the drop across Mf

    // CR-RC shaper and follower
    parameter real r1 = 148.5e3 from (0:inf);
    parameter real r2 = 2.742e6 from (0:inf);
    parameter real c2 = 290e-15 from (0:inf);          // C2 with the gain stage's gate-drain overlap
    parameter real stage_gain = 128.6 from (0:inf);    // small-signal gain of the shaper's one stage
    parameter real stage_slope = 1.0 from (0:inf);     // its input's weak-inversion slope, n UT, referred to vg
    parameter real vg_offset = -0.75e-3;               // its virtual ground less the CSA input, which biases Mpz
    parameter real follower_low = 0.891 from (0:inf);  // gain at the idle level
    parameter real follower_high = 0.892 from (0:inf); // gain along the pulse
    parameter real follower_knee = 20e-3 from (0:inf); // rise at ga over which the gain changes
    parameter real baseline = 0.425;                   // shaped output with no signal
    parameter real gain_scale = 1.0 from (0:inf);      // multiplies the shaper gain, for the logic bench's failing case

    // discriminator
    parameter real trip = 0.0;                         // rising trip above vth
    parameter real hysteresis = 5e-3 from (0:inf);
    parameter real smooth = 0.2e-3 from (0:inf);       // tanh width, under half the hysteresis
    parameter real tau_disc = 50e-9 from (0:inf);

    // test injection
    parameter real cinj_small = 16.4e-15 from [0:inf);
    parameter real cinj_big = 98.8e-15 from [0:inf);
    parameter real logic_width = 20e-3 from (0:inf);   // tanh width of the injection switches

    real ut, vin0, out_free, arg, tau_amp, vg_signal, i_r1, stage_drive;

    analog begin
        ut = `P_K * $temperature / `P_Q;
        vin0 = V(vdd, vss) - vsg;
        tau_amp = a0 / (`M_TWO_PI * gbw);

        // input node: amplifier input, feedback capacitor and injection capacitors
        I(in, vdd) <+ cin * ddt(V(in, vdd));
        I(in, vss) <+ input_current;
        I(in, out) <+ cf * ddt(V(in, out));
        I(in, plate_small) <+ cinj_small * ddt(V(in, plate_small));
        I(in, plate_big) <+ cinj_big * ddt(V(in, plate_big));

        // Mf in weak inversion, its gate held one bias below the input's idle level:
        // I0 (exp(Vs / UT) - exp(Vd / UT)), both ends referred to that level
        I(in, out) <+ i0 * (limexp((V(in, vss) - vin0) / ut) - limexp((V(out, vss) - vin0) / ut));

        // recovery switch from the input to out, its source on out: it opens as out
        // falls far below the input, in an overload or above the reset's ceiling
        I(in, out) <+ isw * limexp((vin0 - V(out, vss)) / vsw) * (1 - limexp(-V(in, out) / ut));

        // amplifier: one pole, A0 and GBW
        I(amp, vss) <+ V(amp, vss) + a0 * (V(in, vss) - vin0);
        I(amp, vss) <+ ddt(tau_amp * V(amp, vss));

        // follower output, level-neutral, with a soft floor near VSS
        out_free = vin0 + V(amp, vss);
        arg = (out_free - out_min) / ut;
        if (arg > 40)
            V(out, vss) <+ out_free;
        else
            V(out, vss) <+ out_min + ut * ln(1 + exp(arg));

        // pole-zero network: Cpz = npz Cf, Mpz = npz copies of Mf, source on pz
        I(pz, out) <+ npz * cf * ddt(V(pz, out));
        I(pz, vss) <+ cpz_stray * ddt(V(pz, vss));
        I(pz, out) <+ npz * i0 * (limexp((V(pz, vss) - vin0) / ut) - limexp((V(out, vss) - vin0) / ut));

        // gain stage: R1 into its virtual ground at the input level, R2 || C2 in feedback;
        // ga and vg_signal are the signals about their idle levels. The input device in
        // weak inversion drives its load's output conductance go:
        // Ib (exp(-vg_signal / slope) - 1) = go ga, with stage_gain = Ib / (go slope)
        stage_drive = V(ga, vss) / (stage_gain * stage_slope);
        if (stage_drive > -0.9)
            vg_signal = -stage_slope * ln(1 + stage_drive);
        else
            vg_signal = -stage_slope * (ln(0.1) + (stage_drive + 0.9) / 0.1);
        i_r1 = (V(pz, vss) - vin0 - vg_offset - vg_signal) / r1;
        I(pz, vss) <+ i_r1;
        I(ga, vss) <+ (V(ga, vss) - vg_signal) / r2 + ddt(c2 * (V(ga, vss) - vg_signal)) + gain_scale * i_r1;

        // follower
        if (V(ga, vss) > 0)
            V(shaped, vss) <+ baseline + follower_high * V(ga, vss)
                - (follower_high - follower_low) * follower_knee * (1 - exp(-V(ga, vss) / follower_knee));
        else
            V(shaped, vss) <+ baseline + follower_low * V(ga, vss);

        // discriminator: tanh with hysteresis held by its own output
        I(decision, vss) <+ ddt(tau_disc * V(decision, vss)) + V(decision, vss)
            - 0.5 * (1 + tanh((V(shaped, vss) + V(noise, vss) - V(vth, vss) - trip + hysteresis * V(decision, vss)) / smooth));
        V(hit, vss) <+ V(vddd, vss) * V(decision, vss);

        // injection switches move the plates from VSS to test_level
        V(plate_small, vss) <+ V(test_level, vss) * 0.5 * (1 + tanh((V(inj_small, vss) - 0.5 * V(vddd, vss)) / logic_width));
        V(plate_big, vss) <+ V(test_level, vss) * 0.5 * (1 + tanh((V(inj_big, vss) - 0.5 * V(vddd, vss)) / logic_width));
    end
endmodule
