// Reference copy of the pbuf model as it stood before the exact discrete-time update: forward
// Euler at a fixed 10 ps step. It is not a model to use. make model-speed times it against
// model/pbuf.sv, and tests/model.test checks the new form against it on a small sine.
// Its modules are renamed pbuf_euler_amp and pbuf_euler so that both forms compile together.
//
// pbuf_euler_amp integrates its node equations by forward Euler at a fixed step of STEP_PS,
// which must stay far below the fastest time constant, RZ times C1. The defaults are the typ
// set of the design before the Miller switch.

`timescale 1ps / 1fs

module pbuf_euler_amp #(
    // first stage: folded-cascode pair with its mirror
    parameter real GM1 = 0.7721e-3,       // S
    parameter real FG1 = 35.6e6,          // Hz, lag of the folding nodes and the mirror
    parameter real R1 = 27.94e6,          // ohm at out1
    parameter real C1 = 0.2876e-12,       // F at out1, M6's gate included
    parameter real ITAIL = 77.3e-6,       // A, the most stage 1 can deliver
    parameter real V1 = 0.8998,           // V, out1 where M6 carries M7's current
    parameter real CIN = 2.181e-12,       // F, inn's gate, which out drives in the buffer

    // Miller branch
    parameter real CC = 10.0e-12,
    parameter real RZ = 1633.5,

    // second stage
    parameter real GM6 = 1.734e-3,        // S
    parameter real R2 = 61.83e3,          // ohm at out
    parameter real C2 = 0.115e-12,        // F at out, stage 2's own
    parameter real CB = 1.051e-12,        // F and ohm: M7's gate line, seen from out
    parameter real RB = 11.35e3,
    parameter real I7 = 259.8e-6,         // A, M7's fixed current
    parameter real VOUT_REF = 1.9,        // V, out where stage 2 was characterised
    parameter real VSAT6 = 0.249,         // V, out's headroom to vss and to vdd
    parameter real VSAT7 = 0.206,

    // load, supply and offset
    parameter real CLOAD = 5.0e-12,
    parameter real IDD = 509.1e-6,        // A, quiescent
    parameter real VOS_SYS = -1.9e-6,     // V, input-referred
    parameter real VOS_SIGMA = 0.434e-3,  // V, one sigma of make mismatch, 300 samples at typ
    parameter integer SEED = 1,

    parameter real STEP_PS = 10.0
) (
    input real inp,
    input real inn,
    input real vdd,
    input real vss,
    output real out,
    output real idd
);

    localparam real DT = STEP_PS * 1.0e-12;
    localparam real TAU_G1 = 1.0 / (2.0 * 3.14159265358979 * FG1);
    localparam real C_OUT = CLOAD + C2 + CIN;

    real vos;
    integer seed = SEED;

    // states: out1, Cc, the gate-line branch, out and the lagged stage-1 current
    real v1 = V1;
    real v_cc = V1 - VOUT_REF;
    real v_b = 0.0;
    real v_out = VOUT_REF;
    real i1_lag = 0.0;

    real i1, i_c, i_b, i6;
    bit in_warned = 0;
    bit vdd_warned = 0;

    initial begin
        vos = VOS_SYS + VOS_SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
        out = v_out;
        idd = IDD;
    end

    always #(STEP_PS) begin
        // stage 1 saturates at the tail current, which sets the slew rate ITAIL / CC
        i1 = ITAIL * $tanh(GM1 * (inp - inn + vos) / ITAIL);
        i1_lag = i1_lag + DT / TAU_G1 * (i1 - i1_lag);

        i_c = (v1 - v_cc - v_out) / RZ;
        i_b = (v_out - VOUT_REF - v_b) / RB;

        // M6 can only sink, so out rises at most at I7 over the load
        i6 = I7 + GM6 * (v1 - V1);
        if (i6 < 0.0)
            i6 = 0.0;

        v1 = v1 + DT / C1 * (-i1_lag - (v1 - V1) / R1 - i_c);
        v_cc = v_cc + DT / CC * i_c;
        v_b = v_b + DT / CB * i_b;
        v_out = v_out + DT / C_OUT * (I7 - i6 - (v_out - VOUT_REF) / R2 + i_c - i_b);

        // output range
        if (v1 < vss)
            v1 = vss;
        if (v1 > vdd)
            v1 = vdd;
        if (v_out < vss + VSAT6)
            v_out = vss + VSAT6;
        if (v_out > vdd - VSAT7)
            v_out = vdd - VSAT7;

        out = v_out;
        idd = IDD;

        // operating range, one warning each time it is left
        if (inp < vss + 1.4 || inp > vss + 2.4) begin
            if (!in_warned)
                $warning("pbuf: input at %0.3f V is outside 1.4 to 2.4 V", inp - vss);
            in_warned = 1;
        end else
            in_warned = 0;
        if (vdd - vss < 3.0 || vdd - vss > 3.6) begin
            if (!vdd_warned)
                $warning("pbuf: supply at %0.3f V is outside 3.0 to 3.6 V", vdd - vss);
            vdd_warned = 1;
        end else
            vdd_warned = 0;
    end

endmodule


// the buffer: out tied to the inverting input
module pbuf_euler #(
    parameter real CLOAD = 5.0e-12,
    parameter integer SEED = 1
) (
    input real in,
    input real vdd,
    input real vss,
    output real out,
    output real idd
);

    pbuf_euler_amp #(.CLOAD(CLOAD), .SEED(SEED)) amp (
        .inp(in), .inn(out), .vdd(vdd), .vss(vss), .out(out), .idd(idd)
    );

endmodule
