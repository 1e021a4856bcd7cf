// IQVGA channel: gain core and output follower, small-signal, referred to the source voltage

`include "disciplines.vams"
`include "constants.vams"

module iqvga_channel(inp, inn, outp, outn, t1, t2, t3, t4, vdd, vss);
    inout inp, inn, outp, outn, t1, t2, t3, t4, vdd, vss;
    electrical inp, inn, outp, outn, t1, t2, t3, t4, vdd, vss;

    // core states: first pole, then the pole pair and its rate
    electrical core, pair, pair_rate;

    // follower states: the pole pair and its rate
    electrical follower, follower_rate;

    // gain core, one set per code (gain in V/V, frequencies in Hz)
    // A negative zero lies in the right half-plane.
    parameter real gain0 = 1.0;
    parameter real gain1 = 1.41;
    parameter real gain2 = 2.0;
    parameter real gain3 = 2.82;
    parameter real gain4 = 4.0;
    parameter real zero0 = 1e12;
    parameter real zero1 = 1e12;
    parameter real zero2 = 1e12;
    parameter real zero3 = 1e12;
    parameter real zero4 = 1e12;
    parameter real second_zero0 = 1e12;
    parameter real second_zero1 = 1e12;
    parameter real second_zero2 = 1e12;
    parameter real second_zero3 = 1e12;
    parameter real second_zero4 = 1e12;
    parameter real pole0 = 1e9 from (0:inf);
    parameter real pole1 = 1e9 from (0:inf);
    parameter real pole2 = 1e9 from (0:inf);
    parameter real pole3 = 1e9 from (0:inf);
    parameter real pole4 = 1e9 from (0:inf);
    parameter real pair0 = 1e10 from (0:inf);
    parameter real pair1 = 1e10 from (0:inf);
    parameter real pair2 = 1e10 from (0:inf);
    parameter real pair3 = 1e10 from (0:inf);
    parameter real pair4 = 1e10 from (0:inf);
    parameter real q0 = 0.5 from (0:inf);
    parameter real q1 = 0.5 from (0:inf);
    parameter real q2 = 0.5 from (0:inf);
    parameter real q3 = 0.5 from (0:inf);
    parameter real q4 = 0.5 from (0:inf);

    // follower into the mixer load
    parameter real follower_gain = 0.9;
    parameter real follower_zero = 1e12;
    parameter real follower_pair = 1e10 from (0:inf);
    parameter real follower_q = 0.5 from (0:inf);

    // output common mode
    parameter real vocm = 0.45;

    integer code;
    real gain, zero, second_zero, pole, pair_freq, q;
    real wz, wz2, wp, w0, wfz, wf0;
    real vin, drive, core_out, vout;

    analog begin
        // thermometer pins: the code is the number of pins high
        code = (V(t1, vss) > 0.5 * V(vdd, vss)) + (V(t2, vss) > 0.5 * V(vdd, vss))
             + (V(t3, vss) > 0.5 * V(vdd, vss)) + (V(t4, vss) > 0.5 * V(vdd, vss));

        case (code)
            0: begin gain = gain0; zero = zero0; second_zero = second_zero0; pole = pole0; pair_freq = pair0; q = q0; end
            1: begin gain = gain1; zero = zero1; second_zero = second_zero1; pole = pole1; pair_freq = pair1; q = q1; end
            2: begin gain = gain2; zero = zero2; second_zero = second_zero2; pole = pole2; pair_freq = pair2; q = q2; end
            3: begin gain = gain3; zero = zero3; second_zero = second_zero3; pole = pole3; pair_freq = pair3; q = q3; end
            default: begin gain = gain4; zero = zero4; second_zero = second_zero4; pole = pole4; pair_freq = pair4; q = q4; end
        endcase

        wz = `M_TWO_PI * zero;
        wz2 = `M_TWO_PI * second_zero;
        wp = `M_TWO_PI * pole;
        w0 = `M_TWO_PI * pair_freq;
        wfz = `M_TWO_PI * follower_zero;
        wf0 = `M_TWO_PI * follower_pair;

        // core: H(s) = gain (1 + s/wz) (1 + s/wz2) / ((1 + s/wp) (1 + s/(q w0) + s^2/w0^2))
        // Each internal node carries one state; the sum of its contributions is held at zero.
        // Each zero takes the derivative of a state, which its own equation gives, so no
        // input is differentiated.
        vin = V(inp, inn);
        I(core) <+ V(core) + ddt(V(core)) / wp - gain * vin;
        drive = V(core) + wp / wz * (gain * vin - V(core));

        I(pair) <+ ddt(V(pair)) / w0 - V(pair_rate);
        I(pair_rate) <+ ddt(V(pair_rate)) / w0 + V(pair_rate) / q + V(pair) - drive;
        core_out = V(pair) + w0 / wz2 * V(pair_rate);

        // follower: H(s) = follower_gain (1 + s/wfz) / (1 + s/(follower_q wf0) + s^2/wf0^2)
        I(follower) <+ ddt(V(follower)) / wf0 - V(follower_rate);
        I(follower_rate) <+ ddt(V(follower_rate)) / wf0 + V(follower_rate) / follower_q
                          + V(follower) - follower_gain * core_out;
        vout = V(follower) + wf0 / wfz * V(follower_rate);

        V(outp, vss) <+ vocm + 0.5 * vout;
        V(outn, vss) <+ vocm - 0.5 * vout;
    end
endmodule
