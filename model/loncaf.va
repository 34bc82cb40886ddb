// Loncaf behavioural model: the MO-CCCFTA low-pass core as node equations
`include "constants.vams"
`include "disciplines.vams"

module loncaf(vdd, vss, in, out, en);
    inout vdd, vss, in, out, en;
    electrical vdd, vss, in, out, en;
    electrical z, copy, leg;

    // core, from the block runs at one corner and code
    (* type="instance" *) parameter real rf = 11e3 from (0:inf);
    (* type="instance" *) parameter real gm = 180e-6 from (0:inf);
    (* type="instance" *) parameter real isat = 30e-6 from (0:inf);
    (* type="instance" *) parameter real c1 = 8.4e-12 from [0:inf);
    (* type="instance" *) parameter real c2 = 40e-12 from (0:inf);
    (* type="instance" *) parameter real gain = 1.0;
    (* type="instance" *) parameter real tau_cf = 0 from [0:inf);
    (* type="instance" *) parameter real tau_ota = 0 from [0:inf);
    (* type="instance" *) parameter real rout = 1e9 from (0:inf);
    (* type="instance" *) parameter real cout = 0 from [0:inf);

    // rest levels
    (* type="instance" *) parameter real vrf = 0.71;
    (* type="instance" *) parameter real vrz = 0.83;
    (* type="instance" *) parameter real vout = 0.9;
    (* type="instance" *) parameter real ped = 10e-6;

    // input-referred current noise, A^2/Hz white and at 1 Hz
    (* type="instance" *) parameter real noise_white = 1e-22 from [0:inf);
    (* type="instance" *) parameter real noise_flicker = 1e-18 from [0:inf);

    // Enable at mid-supply. With en low, in is clamped to vss as in power-down,
    // and z is held at vrz, where the precharge leaves it before release.
    parameter real en_width = 0.05 from (0:inf);
    parameter real rclamp = 1e3 from (0:inf);

    // the nodes copy and leg carry the mirror currents as voltages, rnorm volts per ampere
    localparam real rnorm = 1e4;

    real on, i_follower, i_copy, i_ota, i_leg;

    analog begin
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));

        // follower: Rf to vrf at f, its current copied out of z
        i_follower = on * (V(in, vss) - vrf) / rf;

        // OTA: z against vrz, x- leg into f, x+ leg gain times that out of out
        i_ota = on * isat * tanh(gm * (V(z, vss) - vrz) / isat);

        // mirror poles of the follower's z copy and of the OTA's legs
        I(copy, vss) <+ V(copy, vss) / rnorm - i_follower + tau_cf / rnorm * ddt(V(copy, vss));
        i_copy = V(copy, vss) / rnorm;
        I(leg, vss) <+ V(leg, vss) / rnorm - i_ota + tau_ota / rnorm * ddt(V(leg, vss));
        i_leg = V(leg, vss) / rnorm;

        // f node: C1, follower, pedestal sink, x- leg
        I(in, vss) <+ c1 * ddt(V(in, vss)) + i_follower + on * ped - i_leg;
        I(in, vss) <+ (1 - on) * V(in, vss) / rclamp;
        I(in, vss) <+ white_noise(on * on * noise_white, "white");
        I(in, vss) <+ flicker_noise(on * on * noise_flicker, 1.0, "flicker");

        // z node: C2 integrates the follower current
        I(z, vss) <+ c2 * ddt(V(z, vss)) + i_copy;
        I(z, vss) <+ (1 - on) * (V(z, vss) - vrz) / rclamp;

        // x+ leg
        I(out, vss) <+ gain * i_leg + (V(out, vss) - vout) / rout + cout * ddt(V(out, vss));
    end
endmodule
