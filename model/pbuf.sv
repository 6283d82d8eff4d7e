// pbuf real-number model: the amplifier, the buffer around it and the trimmed buffer
//
// pbuf_amp holds the node equations of the two stages, linearised about the level at which
// the blocks were characterised, and advances them by their exact solution over a fixed step
// with the inputs held. Each large-signal piece (the pair bending or at its tail current, M6
// fading or cut off, out or out1 held at a limit) is a linear system of its own, whose
// matrices come from the parameters and CLOAD the first time it is entered. pbuf and
// pbuf_trimmed close the loop inside pbuf_amp (FOLLOWER), so the follower is discretised as
// one system and its loop gains no step of delay.
//
// Each mode's update runs in the real block form of its eigenvectors, checked against A to
// 1e-8, and a mode that fails the check falls back to the matrices of a matrix exponential
// (scaling and squaring). We run the follower at 1 ns: against 10 ps, the 1 V step of
// benches/follow.sp settles to 1 mV within 1 ns of it and the kick of benches/kick.sp to
// 0.1 mV 2 to 4 ns later (model/settle.tcl), since modes change only at a step. loop_tb runs pbuf_amp
// at 20 ps, where the loop through the inn port reads 0.02 deg less margin than at 10 ps.
// The defaults are the typ set of model/fit.tcl, which prints the set for every corner. Give
// each instance its own SEED, or every copy draws the same random offset.

`timescale 1ps / 1fs

`define ABS(value) ((value) < 0.0 ? -(value) : (value))

module pbuf_amp #(
    // first stage: the pair, its tail and the folding paths
    parameter real GM1 = 0.7721e-3,       // S, inp - inn to out1
    parameter real GMS = 0.9495e-3,       // S, the pair's source transconductance
    parameter real CGS = 3.806e-12,       // F, gate-source charge into the tail
    parameter real CTAIL = 0.7745e-12,     // F at the tail
    parameter real CGD = 0.447e-12,       // F, gate-drain charge from inn into drain_n
    parameter real FP = 47.47e6,          // Hz, drain_p through MP1 to out1
    parameter real FN = 124.9e6,          // Hz, drain_n through MP2
    parameter real FM = 44.63e6,          // Hz, mirror_in
    parameter real FMZ = 146.2e6,         // Hz, the mirror's right-half-plane zero
    parameter real R1 = 27.94e6,          // ohm at out1
    parameter real C1 = 0.2983e-12,       // F at out1, M6's gate included
    parameter real ITAIL = 77.26e-6,      // A, the most stage 1 can deliver
    parameter real V1 = 0.8998,           // V, out1 where M6 carries M7's current
    parameter real CIN = 2.306e-12,       // F, inn's gate behind the inn switch
    parameter real RSW = 179.4,           // ohm, the inn switch

    // Miller branch
    parameter real CC = 10.15e-12,
    parameter real RZ = 1230.7,

    // second stage
    parameter real GM6 = 1.734e-3,        // S
    parameter real R2 = 61.86e3,          // ohm at out
    parameter real C2 = 0.1386e-12,       // F at out, stage 2's own and the route's
    parameter real CB = 0.5995e-12,        // F and ohm: M7's gate line, seen from out
    parameter real RB = 18.80e3,
    parameter real I7 = 259.8e-6,         // A, M7's fixed current
    parameter real VOUT_REF = 1.9,        // V, out where stage 2 was characterised
    parameter real VSAT6 = 0.244,         // V, out's headroom to vss and to vdd
    parameter real VSAT7 = 0.211,

    // load, supply, power-down and offset
    parameter real CLOAD = 5.0e-12,
    parameter real IDD = 509.1e-6,        // A, quiescent
    parameter real IDD_OFF = 0.18e-9,     // A with en low, typ of make datasheet_powerdown
    parameter real T_WAKE = 0.852e-6,     // s from en rising until out is back
    parameter real VOS_SYS = -1.9e-6,     // V, input-referred
    parameter real VOS_SIGMA = 0.433e-3,  // V, one sigma of make mismatch, 300 samples at typ
    parameter integer SEED = 1,

    parameter real STEP_PS = 1000.0,
    parameter bit FOLLOWER = 0,           // out tied to inn inside the model, which then ignores inn
    parameter bit SWAPPED = 0             // the pair's inputs exchanged, as a miswired pair would be
) (
    input real inp,
    input real inn,
    input real trim,                      // V, an input-referred shift (pbuf_trimmed's DAC)
    input real en,
    input real vdd,
    input real vss,
    output real out,
    output real idd
);

    // nodes: inn's gate, the tail, MP1's and MP2's signal currents, the mirror's output,
    // out1, the node between Cc and Rz, M7's gate-line branch and out
    localparam integer GATE = 0, TAIL = 1, DIRECT = 2, FOLD = 3, MIRROR = 4, OUT1 = 5, MID = 6,
        BRANCH = 7, OUT = 8, N = 9;

    // inputs, held over each step
    localparam integer IN_P = 0, IN_N = 1, ONE = 2, SATURATION = 3, HOLD = 4, HOLD_OUT1 = 5, NU = 6;

    // modes: the pair linear, bending, or at its tail current with inp's or inn's gate the
    // higher, times M6 driving, fading, cut off, or out held at its headroom, times out1
    // free or held at a rail; a mode's index is (pair * STAGE2_MODES + stage2) * 2 + held
    localparam integer LINEAR = 0, BENDING = 1, HIGH_P = 2, HIGH_N = 3, PAIR_MODES = 4;
    localparam integer DRIVING = 0, FADING = 1, CUT = 2, HELD = 3, STAGE2_MODES = 4;
    localparam integer MODES = 2 * PAIR_MODES * STAGE2_MODES;

    // The pair's large-signal transfer in three straight pieces, GM1 up to KNEE and the full
    // tail current from FULL, both in units of ITAIL / GM1. They follow a DC sweep of inn on
    // stage 1 at typ to within 0.05 ITAIL.
    localparam real KNEE = 0.6, FULL = 1.6;
    localparam real BEND_SLOPE = (1.0 - KNEE) / (FULL - KNEE);

    // modal coordinates in five 2 by 2 blocks. Complex pairs leave an odd count of real
    // eigenvalues among nine, so the last block always holds one real eigenvalue and the
    // padding coordinate z[9], which stays zero and is left out of the step.
    localparam integer NZ = 10, BLOCKS = 5;

    localparam integer NA = N + NU;
    localparam real PI = 3.14159265358979;
    localparam real STEP = STEP_PS * 1.0e-12;
    localparam real C_OUT = CLOAD + C2;
    localparam real LINEAR_RANGE = GM1 != 0.0 ? ITAIL / (GM1 < 0.0 ? -GM1 : GM1) : 1.0e9;
    localparam real HALF_RANGE = 0.5 * KNEE * LINEAR_RANGE;

    // M6's overdrive, and whether a heavy load can take out1 to M6's fading part while the
    // pair stays linear, in which case out1 is watched at every step
    localparam real VOV6 = 2.0 * I7 / GM6;
    localparam bit WATCH_OUT1 = KNEE * ITAIL * (C_OUT + CIN + CB) / (CC * GM6) > 0.125 * VOV6;

    // Out at its headroom, or out1 at a rail, is tied to the limit through 1 ohm, far stiffer
    // than the devices there, so a held mode keeps it to within a few mV at any drive.
    localparam real G_HOLD = 1.0;

    // pbuf_pin's rising threshold at 3.3 V, for en's state at time zero
    localparam real RISE = 2.03 / 3.3;

    // per mode: the steady state x = dc u, the modal form x - dc u = vectors z with
    // z = inverse (x - dc u), the blocks' transition coefficients, the change of z per unit
    // step of each input, and the plain transition and input matrices
    real dc [0:MODES*N*NU-1];
    real vectors [0:MODES*NZ*NZ-1];
    real inverse [0:MODES*NZ*NZ-1];
    real blocks [0:MODES*BLOCKS*4-1];
    real steps [0:MODES*NU*NZ-1];
    real phi [0:MODES*N*N-1];
    real gamma [0:MODES*N*NU-1];
    bit modal [0:MODES-1];
    bit modal_now;
    bit prepared [0:MODES-1];

    // the follower's operating point, and each mode's jump of x when inp moves
    real settle [0:N*NU-1];
    real jump [0:MODES*N-1];

    // node equations C dx/dt = -G x + B u + E du/dt, E only in inp's column
    real c [0:N*N-1];
    real e [0:N-1];
    real g [0:N*N-1];
    real b [0:N*NU-1];
    real c_inverse [0:N*N-1];

    // work arrays
    real work [0:NZ*2*NZ-1];
    real system [0:2*N*(2*N+1)-1];
    real a [0:N*N-1];
    real a_plain [0:N*N-1];
    real hessenberg [0:N*N-1];
    real balance [0:N-1];
    real eigen_re [0:N-1];
    real eigen_im [0:N-1];
    real basis [0:NZ*NZ-1];
    real coefficients [0:BLOCKS*4-1];
    real rates [0:BLOCKS*4-1];
    real augmented [0:NA*NA-1];
    real term [0:NA*NA-1];
    real sum [0:NA*NA-1];
    real product [0:NA*NA-1];

    // state: z in the modal form, x in the plain one
    real z [0:NZ-1];
    real x [0:N-1];
    real x_next [0:N-1];
    real u [0:NU-1];
    real active_block [0:BLOCKS*4-1];
    real active_row [0:NZ-1];
    real active_gate [0:NZ-1];
    real active_out1 [0:NZ-1];
    real active_step [0:2*NZ+5];
    real gate_level;
    real out1_level;
    real out_level;
    real v_out;
    real low_limit;
    real high_limit;
    real window_low;
    real window_high;

    real vos;
    real wake_at;
    integer seed = SEED;
    integer mode;
    int flush = 16;
    bit singular;
    bit powered;
    bit waking;
    bit watching = 1;
    bit in_warned = 0;
    bit vdd_warned = 0;

    logic enabled;
    pbuf_pin #(.NAME("en")) enable_pin (.pin(en), .vdd(vdd), .vss(vss), .on(enabled));

    // node equations of one mode
    task automatic build(input integer pair, input integer stage2, input bit held, input bit follower);
        real sign = SWAPPED ? -1.0 : 1.0;
        real gd, constant, common;
        for (integer k = 0; k < N * N; k = k + 1)
            g[k] = 0.0;
        for (integer k = 0; k < N * NU; k = k + 1)
            b[k] = 0.0;

        // inn switch and gate
        g[GATE*N+GATE] = 1.0 / RSW;
        if (follower)
            g[GATE*N+OUT] = -1.0 / RSW;
        else
            b[GATE*NU+IN_N] = 1.0 / RSW;

        // tail, as a deviation from its level with both gates at VOUT_REF
        g[TAIL*N+TAIL] = 2.0 * GMS;
        g[TAIL*N+GATE] = -GM1;
        b[TAIL*NU+IN_P] = GM1;
        b[TAIL*NU+ONE] = -2.0 * GM1 * VOUT_REF;

        // MP1 carries -i1 and MP2 -i2. The pair's differential current i1 - i2 is
        // sign GD (vp - vg) + c u, its common part GM1 (vp + vg) / 2 - GMS vs, with vs as the
        // tail's deviation. At the full tail current the common part is left out, since one
        // device is off.
        gd = pair == LINEAR ? GM1 : (pair == BENDING ? BEND_SLOPE * GM1 : 0.0);
        constant = pair == LINEAR ? 0.0 : (pair == BENDING ? (1.0 - BEND_SLOPE) * KNEE * ITAIL : ITAIL);
        common = pair == LINEAR || pair == BENDING ? 1.0 : 0.0;
        g[DIRECT*N+DIRECT] = 1.0;
        g[DIRECT*N+GATE] = 0.5 * (common * GM1 - sign * gd);
        g[DIRECT*N+TAIL] = -common * GMS;
        b[DIRECT*NU+IN_P] = -0.5 * (common * GM1 + sign * gd);
        b[DIRECT*NU+ONE] = common * GM1 * VOUT_REF;
        b[DIRECT*NU+SATURATION] = -0.5 * constant;
        g[FOLD*N+FOLD] = 1.0;
        g[FOLD*N+GATE] = 0.5 * (common * GM1 + sign * gd);
        g[FOLD*N+TAIL] = -common * GMS;
        b[FOLD*NU+IN_P] = -0.5 * (common * GM1 - sign * gd);
        b[FOLD*NU+ONE] = common * GM1 * VOUT_REF;
        b[FOLD*NU+SATURATION] = 0.5 * constant;

        // mirror
        g[MIRROR*N+MIRROR] = 1.0;
        g[MIRROR*N+FOLD] = -1.0;

        // out1
        g[OUT1*N+OUT1] = 1.0 / R1;
        b[OUT1*NU+ONE] = V1 / R1;
        g[OUT1*N+DIRECT] = -1.0;
        g[OUT1*N+MIRROR] = 1.0;

        // Rz
        g[MID*N+MID] = 1.0 / RZ;
        g[MID*N+OUT] = -1.0 / RZ;

        // gate-line branch
        g[BRANCH*N+BRANCH] = 1.0 / RB;
        g[BRANCH*N+OUT] = -1.0 / RB;

        // out
        g[OUT*N+OUT] = 1.0 / R2 + 1.0 / RZ + 1.0 / RB;
        g[OUT*N+MID] = -1.0 / RZ;
        g[OUT*N+BRANCH] = -1.0 / RB;
        b[OUT*NU+ONE] = VOUT_REF / R2;

        // the current into inn's gate comes from out, as in the follower and the loop bench
        g[OUT*N+GATE] = -1.0 / RSW;
        if (follower)
            g[OUT*N+OUT] = g[OUT*N+OUT] + 1.0 / RSW;
        else
            b[OUT*NU+IN_N] = -1.0 / RSW;

        // M6 sinks I7 + GM6 (v1 - V1) against M7's I7, and on its square law's lower part
        // (GM6 / 3) (v1 - V1 + VOV6)
        if (stage2 == CUT) begin
            b[OUT*NU+ONE] = b[OUT*NU+ONE] + I7;
        end else if (stage2 == FADING) begin
            g[OUT*N+OUT1] = GM6 / 3.0;
            b[OUT*NU+ONE] = b[OUT*NU+ONE] + GM6 / 3.0 * V1 + I7 / 3.0;
        end else begin
            g[OUT*N+OUT1] = GM6;
            b[OUT*NU+ONE] = b[OUT*NU+ONE] + GM6 * V1;
        end
        if (stage2 == HELD) begin
            g[OUT*N+OUT] = g[OUT*N+OUT] + G_HOLD;
            b[OUT*NU+HOLD] = G_HOLD;
        end

        // the cascodes keep out1 within the supply
        if (held) begin
            g[OUT1*N+OUT1] = g[OUT1*N+OUT1] + G_HOLD;
            b[OUT1*NU+HOLD_OUT1] = G_HOLD;
        end
    endtask

    // capacitances of one mode
    task automatic build_capacitances(input integer pair);
        integer side;
        for (integer k = 0; k < N * N; k = k + 1)
            c[k] = 0.0;
        for (integer k = 0; k < N; k = k + 1)
            e[k] = 0.0;
        c[GATE*N+GATE] = CIN;
        c[TAIL*N+TAIL] = CTAIL + 2.0 * CGS;
        c[TAIL*N+GATE] = -CGS;
        e[TAIL] = CGS;
        c[DIRECT*N+DIRECT] = 1.0 / (2.0 * PI * FP);
        c[FOLD*N+FOLD] = 1.0 / (2.0 * PI * FN);
        c[FOLD*N+GATE] = -CGD;
        c[MIRROR*N+MIRROR] = 1.0 / (2.0 * PI * FM);
        c[MIRROR*N+FOLD] = 1.0 / (2.0 * PI * FMZ);
        c[OUT1*N+OUT1] = C1 + CC;
        c[OUT1*N+MID] = -CC;
        c[MID*N+MID] = CC;
        c[MID*N+OUT1] = -CC;
        c[BRANCH*N+BRANCH] = CB;
        c[OUT*N+OUT] = C_OUT;

        // At the full tail current the tail follows the higher gate, and the device that is
        // on carries ITAIL + CTAIL dvs/dt, which slows a falling step.
        if (pair == HIGH_P || pair == HIGH_N) begin
            side = ((pair == HIGH_P) ^ SWAPPED) ? DIRECT : FOLD;
            if (pair == HIGH_P)
                e[side] = e[side] - CTAIL;
            else
                c[side*N+GATE] = c[side*N+GATE] + CTAIL;
        end
    endtask

    // inverse of the n by n matrix in work's left half, by Gauss-Jordan with partial pivoting,
    // left in its right half; singular is set when a pivot vanishes
    task automatic invert(input integer n);
        integer pivot, width;
        real scale, largest, swap;
        width = 2 * n;
        singular = 0;
        for (integer i = 0; i < n; i = i + 1)
            for (integer j = 0; j < n; j = j + 1)
                work[i*width+n+j] = (i == j) ? 1.0 : 0.0;
        for (integer col = 0; col < n; col = col + 1) begin
            pivot = col;
            largest = 0.0;
            for (integer i = col; i < n; i = i + 1)
                if (`ABS(work[i*width+col]) > largest) begin
                    largest = `ABS(work[i*width+col]);
                    pivot = i;
                end
            if (largest == 0.0) begin
                singular = 1;
                return;
            end
            for (integer j = 0; j < width; j = j + 1) begin
                swap = work[col*width+j];
                work[col*width+j] = work[pivot*width+j];
                work[pivot*width+j] = swap;
            end
            scale = 1.0 / work[col*width+col];
            for (integer j = 0; j < width; j = j + 1)
                work[col*width+j] = work[col*width+j] * scale;
            for (integer i = 0; i < n; i = i + 1)
                if (i != col && work[i*width+col] != 0.0) begin
                    scale = work[i*width+col];
                    for (integer j = 0; j < width; j = j + 1)
                        work[i*width+j] = work[i*width+j] - scale * work[col*width+j];
                end
        end
    endtask

    // system's n by n matrix with its right-hand side in column n, solved in place. A
    // vanishing pivot is replaced by a tiny one, as inverse iteration wants.
    task automatic eliminate(input integer n, input real tiny);
        integer pivot, width;
        real scale, largest, swap;
        width = n + 1;
        for (integer col = 0; col < n; col = col + 1) begin
            pivot = col;
            largest = 0.0;
            for (integer i = col; i < n; i = i + 1)
                if (`ABS(system[i*width+col]) > largest) begin
                    largest = `ABS(system[i*width+col]);
                    pivot = i;
                end
            for (integer j = col; j < width; j = j + 1) begin
                swap = system[col*width+j];
                system[col*width+j] = system[pivot*width+j];
                system[pivot*width+j] = swap;
            end
            if (`ABS(system[col*width+col]) < tiny)
                system[col*width+col] = tiny;
            for (integer i = col + 1; i < n; i = i + 1) begin
                scale = system[i*width+col] / system[col*width+col];
                if (scale != 0.0)
                    for (integer j = col; j < width; j = j + 1)
                        system[i*width+j] = system[i*width+j] - scale * system[col*width+j];
            end
        end
        for (integer i = n - 1; i >= 0; i = i - 1) begin
            scale = system[i*width+n];
            for (integer j = i + 1; j < n; j = j + 1)
                scale = scale - system[i*width+j] * system[j*width+n];
            system[i*width+n] = scale / system[i*width+i];
        end
    endtask

    // product = term * augmented, or sum * sum
    task automatic multiply(input bit square);
        real total;
        if (square) begin
            for (integer i = 0; i < NA; i = i + 1)
                for (integer j = 0; j < NA; j = j + 1) begin
                    total = 0.0;
                    for (integer k = 0; k < NA; k = k + 1)
                        total = total + sum[i*NA+k] * sum[k*NA+j];
                    product[i*NA+j] = total;
                end
        end else begin
            for (integer i = 0; i < NA; i = i + 1)
                for (integer j = 0; j < NA; j = j + 1) begin
                    total = 0.0;
                    for (integer k = 0; k < NA; k = k + 1)
                        total = total + term[i*NA+k] * augmented[k*NA+j];
                    product[i*NA+j] = total;
                end
        end
    endtask

    // exp(augmented) in place, by scaling and squaring with a Taylor core of order 12,
    // whose remainder at a norm of 0.25 is below 1e-17
    task automatic exponential;
        real norm, row_sum;
        integer squarings;
        norm = 0.0;
        for (integer i = 0; i < NA; i = i + 1) begin
            row_sum = 0.0;
            for (integer j = 0; j < NA; j = j + 1)
                row_sum = row_sum + `ABS(augmented[i*NA+j]);
            if (row_sum > norm)
                norm = row_sum;
        end
        squarings = 0;
        while (norm > 0.25) begin
            norm = norm / 2.0;
            squarings = squarings + 1;
        end
        for (integer k = 0; k < NA * NA; k = k + 1) begin
            augmented[k] = augmented[k] / (2.0 ** squarings);
            term[k] = (k % (NA + 1) == 0) ? 1.0 : 0.0;
            sum[k] = term[k];
        end

        for (integer order = 1; order <= 12; order = order + 1) begin
            multiply(0);
            for (integer k = 0; k < NA * NA; k = k + 1) begin
                term[k] = product[k] / order;
                sum[k] = sum[k] + term[k];
            end
        end

        repeat (squarings) begin
            multiply(1);
            for (integer k = 0; k < NA * NA; k = k + 1)
                sum[k] = product[k];
        end
        for (integer k = 0; k < NA * NA; k = k + 1)
            augmented[k] = sum[k];
    endtask

    // Within a step the inputs are constant, so dx/dt = A x + C^-1 B u with A = -C^-1 G. The
    // mode's steady state is x = G^-1 B u.
    task automatic prepare(input integer index);
        real total, largest;
        for (integer i = 0; i < N; i = i + 1)
            for (integer j = 0; j < N; j = j + 1) begin
                total = 0.0;
                for (integer k = 0; k < N; k = k + 1)
                    total = total - c_inverse[i*N+k] * g[k*N+j];
                a[i*N+j] = total;
            end

        // Rounding in C^-1 leaves entries some 1e-17 of their row's largest where A has
        // none. They are cleared, since balancing would blow them up.
        for (integer i = 0; i < N; i = i + 1) begin
            largest = 0.0;
            for (integer j = 0; j < N; j = j + 1)
                if (`ABS(a[i*N+j]) > largest)
                    largest = `ABS(a[i*N+j]);
            for (integer j = 0; j < N; j = j + 1) begin
                if (`ABS(a[i*N+j]) < 1.0e-13 * largest)
                    a[i*N+j] = 0.0;
                a_plain[i*N+j] = a[i*N+j];
            end
        end

        for (integer i = 0; i < N; i = i + 1)
            for (integer j = 0; j < N; j = j + 1)
                work[i*2*N+j] = g[i*N+j];
        invert(N);
        if (singular)
            $fatal(1, "pbuf: mode %0d has no steady state, so a conductance parameter is zero", index);
        for (integer i = 0; i < N; i = i + 1)
            for (integer j = 0; j < NU; j = j + 1) begin
                total = 0.0;
                for (integer k = 0; k < N; k = k + 1)
                    total = total + work[i*2*N+N+k] * b[k*NU+j];
                dc[(index*N+i)*NU+j] = total;
            end
    endtask

    // The step's exact transition and input matrices are the top block rows of
    // exp([[A, C^-1 B], [0, 0]] STEP), for a mode that has no modal form.
    task automatic discretise(input integer index);
        real total;
        for (integer k = 0; k < NA * NA; k = k + 1)
            augmented[k] = 0.0;
        for (integer i = 0; i < N; i = i + 1) begin
            for (integer j = 0; j < N; j = j + 1)
                augmented[i*NA+j] = a_plain[i*N+j] * STEP;
            for (integer j = 0; j < NU; j = j + 1) begin
                total = 0.0;
                for (integer k = 0; k < N; k = k + 1)
                    total = total + c_inverse[i*N+k] * b[k*NU+j];
                augmented[i*NA+N+j] = total * STEP;
            end
        end
        exponential;
        for (integer i = 0; i < N; i = i + 1) begin
            for (integer j = 0; j < N; j = j + 1)
                phi[(index*N+i)*N+j] = augmented[i*NA+j];
            for (integer j = 0; j < NU; j = j + 1)
                gamma[(index*N+i)*NU+j] = augmented[i*NA+N+j];
        end
    endtask

    // Diagonal similarity by powers of two that evens out A's row and column norms, since
    // its entries span many decades (volts against amperes, picofarads against microseconds).
    task automatic balance_a;
        bit done;
        real column, row, f, limit, total;
        for (integer i = 0; i < N; i = i + 1)
            balance[i] = 1.0;
        done = 0;
        while (!done) begin
            done = 1;
            for (integer i = 0; i < N; i = i + 1) begin
                column = 0.0;
                row = 0.0;
                for (integer j = 0; j < N; j = j + 1)
                    if (j != i) begin
                        column = column + `ABS(a[j*N+i]);
                        row = row + `ABS(a[i*N+j]);
                    end
                if (column != 0.0 && row != 0.0) begin
                    total = column + row;
                    f = 1.0;
                    limit = row / 2.0;
                    while (column < limit) begin
                        f = f * 2.0;
                        column = column * 4.0;
                    end
                    limit = row * 2.0;
                    while (column > limit) begin
                        f = f / 2.0;
                        column = column / 4.0;
                    end
                    if ((column + row) / f < 0.95 * total) begin
                        done = 0;
                        balance[i] = balance[i] * f;
                        for (integer j = 0; j < N; j = j + 1)
                            a[i*N+j] = a[i*N+j] / f;
                        for (integer j = 0; j < N; j = j + 1)
                            a[j*N+i] = a[j*N+i] * f;
                    end
                end
            end
        end
    endtask

    `define H(i, j) hessenberg[((i) - 1) * N + (j) - 1]

    // the balanced A to upper Hessenberg form by stabilised elementary similarities
    task automatic reduce;
        integer pivot;
        real largest, swap, factor;
        for (integer k = 0; k < N * N; k = k + 1)
            hessenberg[k] = a[k];
        for (integer m = 2; m < N; m = m + 1) begin
            largest = 0.0;
            pivot = m;
            for (integer j = m; j <= N; j = j + 1)
                if (`ABS(`H(j, m - 1)) > `ABS(largest)) begin
                    largest = `H(j, m - 1);
                    pivot = j;
                end
            if (pivot != m) begin
                for (integer j = m - 1; j <= N; j = j + 1) begin
                    swap = `H(pivot, j);
                    `H(pivot, j) = `H(m, j);
                    `H(m, j) = swap;
                end
                for (integer j = 1; j <= N; j = j + 1) begin
                    swap = `H(j, pivot);
                    `H(j, pivot) = `H(j, m);
                    `H(j, m) = swap;
                end
            end
            if (largest != 0.0)
                for (integer i = m + 1; i <= N; i = i + 1) begin
                    factor = `H(i, m - 1);
                    if (factor != 0.0) begin
                        factor = factor / largest;
                        `H(i, m - 1) = factor;
                        for (integer j = m; j <= N; j = j + 1)
                            `H(i, j) = `H(i, j) - factor * `H(m, j);
                        for (integer j = 1; j <= N; j = j + 1)
                            `H(j, m) = `H(j, m) + factor * `H(j, i);
                    end
                end
        end
        for (integer i = 3; i <= N; i = i + 1)
            for (integer j = 1; j < i - 1; j = j + 1)
                `H(i, j) = 0.0;
    endtask

    function automatic real signed_as(input real value, input real sign);
        return sign < 0.0 ? -`ABS(value) : `ABS(value);
    endfunction

    // eigenvalues of the Hessenberg matrix by the double-shift QR algorithm (Martin, Peters
    // and Wilkinson's hqr); complex pairs come out with the positive imaginary part first
    task automatic eigenvalues(output bit converged);
        integer last, below, l, m, iterations, budget, jmax;
        real p, q, r, s, shift, w, xs, y, zz, norm, s1, s2;
        bit notlast, found;
        converged = 1;
        norm = 0.0;
        for (integer i = 1; i <= N; i = i + 1)
            for (integer j = (i > 1 ? i - 1 : 1); j <= N; j = j + 1)
                norm = norm + `ABS(`H(i, j));
        last = N;
        shift = 0.0;
        budget = 30 * N;
        while (last >= 1) begin
            iterations = 0;
            below = last - 1;
            found = 0;
            while (!found) begin
                // a negligible subdiagonal element splits the matrix at l
                l = last;
                while (l > 1) begin
                    s = `ABS(`H(l - 1, l - 1)) + `ABS(`H(l, l));
                    if (s == 0.0)
                        s = norm;
                    if (s + `ABS(`H(l, l - 1)) == s)
                        break;
                    l = l - 1;
                end
                xs = `H(last, last);
                if (l == last) begin
                    eigen_re[last-1] = xs + shift;
                    eigen_im[last-1] = 0.0;
                    last = below;
                    found = 1;
                end else begin
                    y = `H(below, below);
                    w = `H(last, below) * `H(below, last);
                    if (l == below) begin
                        p = (y - xs) / 2.0;
                        q = p * p + w;
                        zz = $sqrt(`ABS(q));
                        xs = xs + shift;
                        if (q >= 0.0) begin
                            zz = p + signed_as(zz, p);
                            eigen_re[below-1] = xs + zz;
                            eigen_re[last-1] = zz != 0.0 ? xs - w / zz : xs + zz;
                            eigen_im[below-1] = 0.0;
                            eigen_im[last-1] = 0.0;
                        end else begin
                            eigen_re[below-1] = xs + p;
                            eigen_re[last-1] = xs + p;
                            eigen_im[below-1] = zz;
                            eigen_im[last-1] = -zz;
                        end
                        last = below - 1;
                        found = 1;
                    end else begin
                        if (budget == 0) begin
                            converged = 0;
                            return;
                        end
                        // exceptional shift after 10 and 20 fruitless iterations
                        if (iterations == 10 || iterations == 20) begin
                            shift = shift + xs;
                            for (integer i = 1; i <= last; i = i + 1)
                                `H(i, i) = `H(i, i) - xs;
                            s = `ABS(`H(last, below)) + `ABS(`H(below, below - 1));
                            xs = 0.75 * s;
                            y = xs;
                            w = -0.4375 * s * s;
                        end
                        iterations = iterations + 1;
                        budget = budget - 1;

                        // two consecutive small subdiagonal elements
                        for (m = below - 1; m >= l; m = m - 1) begin
                            zz = `H(m, m);
                            r = xs - zz;
                            s = y - zz;
                            p = (r * s - w) / `H(m + 1, m) + `H(m, m + 1);
                            q = `H(m + 1, m + 1) - zz - r - s;
                            r = `H(m + 2, m + 1);
                            s = `ABS(p) + `ABS(q) + `ABS(r);
                            p = p / s;
                            q = q / s;
                            r = r / s;
                            if (m == l)
                                break;
                            s1 = `ABS(p) * (`ABS(`H(m - 1, m - 1)) + `ABS(zz) + `ABS(`H(m + 1, m + 1)));
                            s2 = s1 + `ABS(`H(m, m - 1)) * (`ABS(q) + `ABS(r));
                            if (s2 == s1)
                                break;
                        end
                        for (integer i = m + 2; i <= last; i = i + 1) begin
                            `H(i, i - 2) = 0.0;
                            if (i != m + 2)
                                `H(i, i - 3) = 0.0;
                        end

                        // double QR step on rows l to last and columns m to last
                        for (integer k = m; k <= below; k = k + 1) begin
                            notlast = k != below;
                            if (k != m) begin
                                p = `H(k, k - 1);
                                q = `H(k + 1, k - 1);
                                r = notlast ? `H(k + 2, k - 1) : 0.0;
                                xs = `ABS(p) + `ABS(q) + `ABS(r);
                                if (xs == 0.0)
                                    continue;
                                p = p / xs;
                                q = q / xs;
                                r = r / xs;
                            end
                            s = signed_as($sqrt(p * p + q * q + r * r), p);
                            if (k != m)
                                `H(k, k - 1) = -s * xs;
                            else if (l != m)
                                `H(k, k - 1) = -`H(k, k - 1);
                            p = p + s;
                            xs = p / s;
                            y = q / s;
                            zz = r / s;
                            q = q / p;
                            r = r / p;
                            for (integer j = k; j <= last; j = j + 1) begin
                                p = `H(k, j) + q * `H(k + 1, j);
                                if (notlast) begin
                                    p = p + r * `H(k + 2, j);
                                    `H(k + 2, j) = `H(k + 2, j) - p * zz;
                                end
                                `H(k + 1, j) = `H(k + 1, j) - p * y;
                                `H(k, j) = `H(k, j) - p * xs;
                            end
                            jmax = last < k + 3 ? last : k + 3;
                            for (integer i = l; i <= jmax; i = i + 1) begin
                                p = xs * `H(i, k) + y * `H(i, k + 1);
                                if (notlast) begin
                                    p = p + zz * `H(i, k + 2);
                                    `H(i, k + 2) = `H(i, k + 2) - p * r;
                                end
                                `H(i, k + 1) = `H(i, k + 1) - p * q;
                                `H(i, k) = `H(i, k) - p;
                            end
                        end
                    end
                end
            end
        end
    endtask

    `undef H

    // The eigenvector of the balanced A for re + j im, by two steps of inverse iteration, into
    // basis's columns column (real part) and column + 1 (imaginary part, if im is not zero).
    // A shift of 1e-12 keeps A - shifted off an exactly singular matrix, as when a row of A
    // holds only its diagonal, and lets the eigenvector outgrow every other one by far.
    task automatic eigenvector(input real re, input real im, input integer column);
        int n, width;
        real norm, largest, shifted;
        n = im != 0.0 ? 2 * N : N;
        width = n + 1;
        shifted = re + 1.0e-12 * (`ABS(re) + `ABS(im));
        norm = 0.0;
        for (int k = 0; k < N * N; k = k + 1)
            norm = norm + `ABS(a[k]);
        for (int i = 0; i < n; i = i + 1)
            system[i*width+n] = 1.0 + 0.1 * i;
        repeat (2) begin
            for (int i = 0; i < n; i = i + 1)
                for (int j = 0; j < n; j = j + 1)
                    system[i*width+j] = 0.0;
            for (int i = 0; i < N; i = i + 1)
                for (int j = 0; j < N; j = j + 1) begin
                    system[i*width+j] = a[i*N+j] - (i == j ? shifted : 0.0);
                    if (im != 0.0) begin
                        system[(i+N)*width+N+j] = system[i*width+j];
                        if (i == j) begin
                            system[i*width+N+j] = im;
                            system[(i+N)*width+j] = -im;
                        end
                    end
                end
            eliminate(n, 1.0e-15 * norm);
            largest = 0.0;
            for (int k = 0; k < n; k = k + 1)
                if (`ABS(system[k*width+n]) > largest)
                    largest = `ABS(system[k*width+n]);
            for (int k = 0; k < n; k = k + 1)
                system[k*width+n] = system[k*width+n] / largest;
        end
        for (integer i = 0; i < N; i = i + 1) begin
            basis[i*NZ+column] = balance[i] * system[i*width+n];
            if (im != 0.0)
                basis[i*NZ+column+1] = balance[i] * system[(i+N)*width+n];
        end
    endtask

    // The modal form of mode index from A: complex pairs and pairs of real eigenvalues as 2 by
    // 2 blocks, checked against the plain transition matrix. A mode that fails the check
    // keeps the plain update.
    task automatic decompose(input integer index);
        bit converged;
        integer column, block, pairs, real_count, width;
        real decay, residual, total, largest;
        modal[index] = 0;
        balance_a;
        reduce;
        eigenvalues(converged);
        if (!converged)
            return;
        for (integer k = 0; k < NZ * NZ; k = k + 1)
            basis[k] = 0.0;
        for (integer k = 0; k < BLOCKS * 4; k = k + 1) begin
            coefficients[k] = 0.0;
            rates[k] = 0.0;
        end

        // complex pairs first, then real eigenvalues two to a block
        column = 0;
        block = 0;
        for (integer k = 0; k < N; k = k + 1)
            if (eigen_im[k] > 0.0) begin
                eigenvector(eigen_re[k], eigen_im[k], column);
                decay = $exp(eigen_re[k] * STEP);
                coefficients[block*4] = decay * $cos(eigen_im[k] * STEP);
                coefficients[block*4+1] = decay * $sin(eigen_im[k] * STEP);
                coefficients[block*4+2] = -coefficients[block*4+1];
                coefficients[block*4+3] = coefficients[block*4];
                rates[block*4] = eigen_re[k];
                rates[block*4+1] = eigen_im[k];
                rates[block*4+2] = -eigen_im[k];
                rates[block*4+3] = eigen_re[k];
                column = column + 2;
                block = block + 1;
            end
        pairs = block;
        real_count = 0;
        for (integer k = 0; k < N; k = k + 1)
            if (eigen_im[k] == 0.0) begin
                eigenvector(eigen_re[k], 0.0, column);
                coefficients[block*4+3*(real_count%2)] = $exp(eigen_re[k] * STEP);
                rates[block*4+3*(real_count%2)] = eigen_re[k];
                column = column + 1;
                real_count = real_count + 1;
                if (real_count % 2 == 0)
                    block = block + 1;
            end

        // the padding coordinate
        basis[N*NZ+NZ-1] = 1.0;

        // each column scaled to a largest entry of one, a complex pair's two together
        for (integer j = 0; j < N; j = j + 1) begin
            width = j < 2 * pairs ? 2 : 1;
            largest = 0.0;
            for (integer i = 0; i < N; i = i + 1)
                for (integer k = j; k < j + width; k = k + 1)
                    if (`ABS(basis[i*NZ+k]) > largest)
                        largest = `ABS(basis[i*NZ+k]);
            if (largest == 0.0)
                return;
            for (integer i = 0; i < N; i = i + 1)
                for (integer k = j; k < j + width; k = k + 1)
                    basis[i*NZ+k] = basis[i*NZ+k] / largest;
            j = j + width - 1;
        end
        for (integer i = 0; i < NZ; i = i + 1)
            for (integer j = 0; j < NZ; j = j + 1)
                work[i*2*NZ+j] = basis[i*NZ+j];
        invert(NZ);
        if (singular)
            return;

        // inverse * A * basis must be the blocks' rates, to within 1e-8 of the fastest
        largest = 0.0;
        for (integer k = 0; k < N; k = k + 1)
            if (`ABS(eigen_re[k]) + `ABS(eigen_im[k]) > largest)
                largest = `ABS(eigen_re[k]) + `ABS(eigen_im[k]);
        for (integer k = 0; k < N; k = k + 1)
            for (integer j = 0; j < NZ; j = j + 1) begin
                total = 0.0;
                for (integer l = 0; l < N; l = l + 1)
                    total = total + a_plain[k*N+l] * basis[l*NZ+j];
                product[k*NZ+j] = total;
            end
        residual = 0.0;
        for (integer i = 0; i < NZ; i = i + 1)
            for (integer j = 0; j < NZ; j = j + 1) begin
                total = 0.0;
                for (integer k = 0; k < N; k = k + 1)
                    total = total + work[i*2*NZ+NZ+k] * product[k*NZ+j];
                if (i / 2 == j / 2)
                    total = total - rates[(i/2)*4+2*(i%2)+(j%2)];
                if (`ABS(total) > residual)
                    residual = `ABS(total);
            end
        if (residual > 1.0e-8 * largest)
            return;

        // The modal form works on x - dc u, which loses digits to cancellation when the
        // open loop's gain nears 1e9 (an ideal integrator), so such a mode keeps the plain
        // update.
        for (integer k = 0; k < N * NU; k = k + 1)
            if (`ABS(dc[index*N*NU+k]) > 1.0e9)
                return;

        for (integer i = 0; i < NZ * NZ; i = i + 1) begin
            vectors[index*NZ*NZ+i] = basis[i];
            inverse[index*NZ*NZ+i] = work[(i/NZ)*2*NZ+NZ+(i%NZ)];
        end
        for (integer k = 0; k < BLOCKS * 4; k = k + 1)
            blocks[index*BLOCKS*4+k] = coefficients[k];

        // z moves by inverse (jump - dc) per unit step of an input
        for (integer j = 0; j < NU; j = j + 1)
            for (integer i = 0; i < NZ; i = i + 1) begin
                total = 0.0;
                for (integer k = 0; k < N; k = k + 1)
                    total = total + inverse[(index*NZ+i)*NZ+k] * ((j == IN_P ? jump[index*N+k] : 0.0) - dc[(index*N+k)*NU+j]);
                steps[(index*NU+j)*NZ+i] = total;
            end
        modal[index] = 1;
    endtask

    // One mode's matrices from the parameters and CLOAD. The linear mode is prepared at time
    // zero and every other mode the first time it is entered, so a run that stays linear
    // pays for one decomposition.
    task automatic prepare_mode(input integer index);
        build_capacitances(index / (2 * STAGE2_MODES));
        for (integer i = 0; i < N; i = i + 1)
            for (integer j = 0; j < N; j = j + 1)
                work[i*2*N+j] = c[i*N+j];
        invert(N);
        if (singular)
            $fatal(1, "pbuf: the capacitance matrix is singular");
        for (integer i = 0; i < N; i = i + 1) begin
            jump[index*N+i] = 0.0;
            for (integer j = 0; j < N; j = j + 1) begin
                c_inverse[i*N+j] = work[i*2*N+N+j];
                jump[index*N+i] = jump[index*N+i] + c_inverse[i*N+j] * e[j];
            end
        end

        build(index / (2 * STAGE2_MODES), index / 2 % STAGE2_MODES, index % 2, FOLLOWER);
        prepare(index);
        decompose(index);
        if (!modal[index])
            discretise(index);
        prepared[index] = 1;
    endtask

    // the follower's operating point: x = G^-1 B u of its linear mode
    task automatic prepare_operating_point;
        build(LINEAR, DRIVING, 0, 1);
        for (integer i = 0; i < N; i = i + 1)
            for (integer j = 0; j < N; j = j + 1)
                work[i*2*N+j] = g[i*N+j];
        invert(N);
        if (singular)
            $fatal(1, "pbuf: the follower has no operating point, so a conductance parameter is zero");
        for (integer i = 0; i < N; i = i + 1)
            for (integer j = 0; j < NU; j = j + 1) begin
                settle[i*NU+j] = 0.0;
                for (integer k = 0; k < N; k = k + 1)
                    settle[i*NU+j] = settle[i*NU+j] + work[i*2*N+N+k] * b[k*NU+j];
            end
    endtask

    // node k of the present state
    function automatic real node(input integer k);
        real total;
        if (!modal[mode])
            return x[k];
        total = 0.0;
        for (integer j = 0; j < NU; j = j + 1)
            total = total + dc[(mode*N+k)*NU+j] * u[j];
        for (integer j = 0; j < NZ; j = j + 1)
            total = total + vectors[(mode*NZ+k)*NZ+j] * z[j];
        return total;
    endfunction

    task automatic to_nodes;
        if (modal[mode])
            for (integer k = 0; k < N; k = k + 1)
                x[k] = node(k);
    endtask

    // the present mode's state from x, and its coefficients for the step
    task automatic from_nodes;
        real total;
        modal_now = modal[mode];
        if (modal[mode]) begin
            for (integer i = 0; i < NZ; i = i + 1) begin
                total = 0.0;
                for (integer k = 0; k < N; k = k + 1) begin
                    real level = 0.0;
                    for (integer j = 0; j < NU; j = j + 1)
                        level = level + dc[(mode*N+k)*NU+j] * u[j];
                    total = total + inverse[(mode*NZ+i)*NZ+k] * (x[k] - level);
                end
                z[i] = total;
            end
            for (integer k = 0; k < BLOCKS * 4; k = k + 1)
                active_block[k] = blocks[mode*BLOCKS*4+k];
            for (integer k = 0; k < NZ; k = k + 1) begin
                active_row[k] = vectors[(mode*NZ+OUT)*NZ+k];
                active_gate[k] = vectors[(mode*NZ+GATE)*NZ+k];
                active_out1[k] = vectors[(mode*NZ+OUT1)*NZ+k];
                active_step[k] = steps[(mode*NU+IN_P)*NZ+k];
                active_step[NZ+k] = steps[(mode*NU+IN_N)*NZ+k];
            end
            active_step[2*NZ] = dc[(mode*N+OUT)*NU+IN_P];
            active_step[2*NZ+1] = dc[(mode*N+OUT)*NU+IN_N];
            active_step[2*NZ+2] = dc[(mode*N+GATE)*NU+IN_P];
            active_step[2*NZ+3] = dc[(mode*N+GATE)*NU+IN_N];
            active_step[2*NZ+4] = dc[(mode*N+OUT1)*NU+IN_P];
            active_step[2*NZ+5] = dc[(mode*N+OUT1)*NU+IN_N];
            out_level = 0.0;
            gate_level = 0.0;
            out1_level = 0.0;
            for (integer j = 0; j < NU; j = j + 1) begin
                out_level = out_level + dc[(mode*N+OUT)*NU+j] * u[j];
                gate_level = gate_level + dc[(mode*N+GATE)*NU+j] * u[j];
                out1_level = out1_level + dc[(mode*N+OUT1)*NU+j] * u[j];
            end
        end
    endtask

    // A converter's capacitor of the given value, already counted in CLOAD and charged to
    // voltage, is switched onto out and shares its charge with out at once.
    task share(input real capacitance, input real voltage);
        real change;
        if (capacitance < 0.0 || capacitance > C_OUT)
            $fatal(1, "pbuf: a shared capacitor of %g F must lie within out's %g F, CLOAD included", capacitance, C_OUT);
        change = capacitance * (voltage - v_out) / C_OUT;
        if (powered && modal[mode])
            for (integer k = 0; k < NZ; k = k + 1)
                z[k] = z[k] + inverse[(mode*NZ+k)*NZ+OUT] * change;
        else
            x[OUT] = x[OUT] + change;
        v_out = v_out + change;
        out = v_out;
        watching = 1;
    endtask

    // the mode for the present state and inputs, and the state carried into it
    task automatic select_mode(input real vp);
        real vg, v1, hold, rail, level, side;
        integer pair, next;
        bit held;

        // the pair's piece of its transfer
        if (modal_now) begin
            vg = gate_level + active_gate[0] * z[0] + active_gate[1] * z[1] + active_gate[2] * z[2]
                + active_gate[3] * z[3] + active_gate[4] * z[4] + active_gate[5] * z[5] + active_gate[6] * z[6]
                + active_gate[7] * z[7] + active_gate[8] * z[8];
            v1 = out1_level + active_out1[0] * z[0] + active_out1[1] * z[1] + active_out1[2] * z[2]
                + active_out1[3] * z[3] + active_out1[4] * z[4] + active_out1[5] * z[5] + active_out1[6] * z[6]
                + active_out1[7] * z[7] + active_out1[8] * z[8];
        end else begin
            vg = x[GATE];
            v1 = x[OUT1];
        end
        level = `ABS(vp - vg) / LINEAR_RANGE;
        pair = level <= KNEE ? LINEAR : (level <= FULL ? BENDING : (vp > vg ? HIGH_P : HIGH_N));
        next = pair * STAGE2_MODES;
        side = pair == LINEAR ? 0.0 : (((vp > vg) ^ SWAPPED ^ (GM1 < 0.0)) ? 1.0 : -1.0);

        // out1 at a rail
        rail = v1 < vss ? vss : (v1 > vdd ? vdd : 0.0);
        held = v1 < vss || v1 > vdd;

        // out at its headroom, or M6 fading or cut off
        hold = 0.0;
        if (v_out < low_limit) begin
            next = next + HELD;
            hold = low_limit;
        end else if (v_out > high_limit) begin
            next = next + HELD;
            hold = high_limit;
        end else if (v1 - V1 < -VOV6) begin
            next = next + CUT;
        end else if (v1 - V1 < -0.25 * VOV6) begin
            next = next + FADING;
        end
        next = 2 * next + held;

        if (next != mode || hold != u[HOLD] || rail != u[HOLD_OUT1] || side != u[SATURATION]) begin
            if (!prepared[next])
                prepare_mode(next);
            to_nodes;
            mode = next;
            u[SATURATION] = side;
            u[HOLD] = hold;
            u[HOLD_OUT1] = rail;
            from_nodes;
        end

        watching = WATCH_OUT1 || mode != 0;
    endtask

    // the band of out about inp within which the mode needs no check
    task automatic set_window;
        window_low = u[IN_P] - HALF_RANGE > low_limit ? u[IN_P] - HALF_RANGE : low_limit;
        window_high = u[IN_P] + HALF_RANGE < high_limit ? u[IN_P] + HALF_RANGE : high_limit;
    endtask

    // New inputs as they come, with the jump that inp's charge makes. Between steps the
    // state already holds the next step's x, which the change of u leaves as it is, so this
    // is the same as reading the inputs at the next step.
    task automatic take_inputs;
        real vp, vn, change_p, change_n;
        vp = inp + vos + trim;
        vn = FOLLOWER ? 0.0 : inn;
        if (vp != u[IN_P] || vn != u[IN_N]) begin
            change_p = vp - u[IN_P];
            change_n = vn - u[IN_N];
            u[IN_P] = vp;
            u[IN_N] = vn;
            set_window;
            if (modal[mode]) begin
                z[0] = z[0] + active_step[0] * change_p + active_step[10] * change_n;
                z[1] = z[1] + active_step[1] * change_p + active_step[11] * change_n;
                z[2] = z[2] + active_step[2] * change_p + active_step[12] * change_n;
                z[3] = z[3] + active_step[3] * change_p + active_step[13] * change_n;
                z[4] = z[4] + active_step[4] * change_p + active_step[14] * change_n;
                z[5] = z[5] + active_step[5] * change_p + active_step[15] * change_n;
                z[6] = z[6] + active_step[6] * change_p + active_step[16] * change_n;
                z[7] = z[7] + active_step[7] * change_p + active_step[17] * change_n;
                z[8] = z[8] + active_step[8] * change_p + active_step[18] * change_n;
                out_level = out_level + active_step[20] * change_p + active_step[21] * change_n;
                gate_level = gate_level + active_step[22] * change_p + active_step[23] * change_n;
                out1_level = out1_level + active_step[24] * change_p + active_step[25] * change_n;
            end else begin
                for (integer k = 0; k < N; k = k + 1)
                    x[k] = x[k] + jump[mode*N+k] * change_p;
            end
        end
    endtask

    // restart at the follower's operating point for the present input
    task automatic restart;
        u[IN_P] = inp + vos + trim;
        u[IN_N] = FOLLOWER ? 0.0 : inn;
        u[ONE] = 1.0;
        u[SATURATION] = 0.0;
        u[HOLD] = 0.0;
        u[HOLD_OUT1] = 0.0;
        for (integer i = 0; i < N; i = i + 1)
            x[i] = settle[i*NU+IN_P] * u[IN_P] + settle[i*NU+ONE];

        // A swapped pair makes the balance point unstable, and with no noise in the model out
        // would stay on it, so out starts 1 uV off it and latches as the circuit does.
        if (SWAPPED ^ (GM1 < 0.0))
            x[OUT] = x[OUT] + 1.0e-6;
        mode = 0;
        from_nodes;
        v_out = x[OUT];
        set_window;
        watching = 1;
    endtask

    initial begin
        if (CIN <= 0.0 || CTAIL + 2.0 * CGS <= 0.0 || C1 <= 0.0 || CC <= 0.0 || CB <= 0.0 || C_OUT <= 0.0)
            $fatal(1, "pbuf: CIN, CTAIL + 2 CGS, C1, CC, CB and CLOAD + C2 must be positive");
        if (FP <= 0.0 || FN <= 0.0 || FM <= 0.0 || FMZ <= 0.0 || RSW <= 0.0 || RZ <= 0.0 || RB <= 0.0)
            $fatal(1, "pbuf: FP, FN, FM, FMZ, RSW, RZ and RB must be positive");
        vos = VOS_SYS + VOS_SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;

        prepare_mode(0);
        prepare_operating_point;

        // inputs that a testbench sets at time zero
        #0;
        low_limit = vss + VSAT6;
        high_limit = vdd - VSAT7;
        restart;
        powered = vdd > vss && en - vss >= RISE * (vdd - vss);
        idd = powered ? IDD : IDD_OFF;
        waking = 0;

        forever begin
            out = v_out;

            // so that a testbench closing a loop through inn uses this step's out
            if (!FOLLOWER)
                #0;

            if (waking && $realtime >= wake_at) begin
                waking = 0;
                powered = 1;
                restart;
                out = v_out;
            end

            if (powered) begin
                // Far from every limit the pair is linear and M6 conducts, and the mode
                // needs no check. vg trails out by RSW CIN, under a nanosecond.
                if (watching || v_out < window_low || v_out > window_high)
                    select_mode(u[IN_P]);

                // one step
                if (modal_now) begin
                    real t;
                    t = active_block[0] * z[0] + active_block[1] * z[1];
                    z[1] = active_block[2] * z[0] + active_block[3] * z[1];
                    z[0] = t;
                    t = active_block[4] * z[2] + active_block[5] * z[3];
                    z[3] = active_block[6] * z[2] + active_block[7] * z[3];
                    z[2] = t;
                    t = active_block[8] * z[4] + active_block[9] * z[5];
                    z[5] = active_block[10] * z[4] + active_block[11] * z[5];
                    z[4] = t;
                    t = active_block[12] * z[6] + active_block[13] * z[7];
                    z[7] = active_block[14] * z[6] + active_block[15] * z[7];
                    z[6] = t;
                    z[8] = active_block[16] * z[8];
                    v_out = out_level + active_row[0] * z[0] + active_row[1] * z[1] + active_row[2] * z[2]
                        + active_row[3] * z[3] + active_row[4] * z[4] + active_row[5] * z[5] + active_row[6] * z[6]
                        + active_row[7] * z[7] + active_row[8] * z[8];

                    // Decayed modes are set to zero before they reach the subnormal range,
                    // where every operation on them is many times slower.
                    flush = flush - 1;
                    if (flush == 0) begin
                        flush = 16;
                        for (integer k = 0; k < NZ; k = k + 1)
                            if (`ABS(z[k]) < 1.0e-100)
                                z[k] = 0.0;
                    end
                end else begin
                    for (integer i = 0; i < N; i = i + 1) begin
                        x_next[i] = 0.0;
                        for (integer j = 0; j < N; j = j + 1)
                            x_next[i] = x_next[i] + phi[(mode*N+i)*N+j] * x[j];
                        for (integer j = 0; j < NU; j = j + 1)
                            x_next[i] = x_next[i] + gamma[(mode*N+i)*NU+j] * u[j];
                    end
                    for (integer i = 0; i < N; i = i + 1)
                        x[i] = x_next[i];
                    v_out = x[OUT];
                end
            end

            #(STEP_PS);
        end
    end

    // power-down and wake; while off, out keeps its charge and nothing else matters, since
    // the wake restarts from the operating point
    always @(enabled) begin
        if (enabled !== 1'b1) begin
            powered = 0;
            waking = 0;
        end else if (!powered && !waking) begin
            waking = 1;
            wake_at = $realtime + T_WAKE * 1.0e12;
        end
    end

    always @(powered or waking)
        idd = powered || waking ? IDD : IDD_OFF;

    always @(inp or inn or trim)
        if (powered)
            take_inputs;

    // out's headroom, and the operating range with one warning each time it is left
    always @(inp or vdd or vss or powered) begin
        low_limit = vss + VSAT6;
        high_limit = vdd - VSAT7;
        set_window;
        if (powered && (inp < vss + 1.4 || inp > vss + 2.4)) begin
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

`undef ABS


// the buffer: out tied to inn
module pbuf #(
    parameter real CLOAD = 5.0e-12,
    parameter integer SEED = 1,
    parameter bit SWAPPED = 0,
    parameter real STEP_PS = 1000.0
) (
    input real in,
    input real en,
    input real vdd,
    input real vss,
    output real out,
    output real idd
);

    pbuf_amp #(.CLOAD(CLOAD), .SEED(SEED), .SWAPPED(SWAPPED), .STEP_PS(STEP_PS), .FOLLOWER(1)) amp (
        .inp(in), .inn(0.0), .trim(0.0), .en(en), .vdd(vdd), .vss(vss), .out(out), .idd(idd)
    );

    task share(input real capacitance, input real voltage);
        amp.share(capacitance, voltage);
    endtask

endmodule


// a static control pin's buffer, a Schmitt trigger whose thresholds follow the supply
// (2.03 V rising and 1.17 V falling at 3.3 V)
module pbuf_pin #(
    parameter string NAME = "pin"
) (
    input real pin,
    input real vdd,
    input real vss,
    output logic on
);

    localparam real RISE = 2.03 / 3.3;
    localparam real FALL = 1.17 / 3.3;

    bit mid_warned = 0;

    task automatic evaluate;
        if (pin != pin) begin
            $warning("pbuf: %s is unknown and holds %0d", NAME, on);
        end else if (vdd > vss) begin
            if (pin - vss >= RISE * (vdd - vss)) begin
                on = 1;
                mid_warned = 0;
            end else if (pin - vss <= FALL * (vdd - vss)) begin
                on = 0;
                mid_warned = 0;
            end else begin
                if (!mid_warned)
                    $warning("pbuf: %s at %0.3f V sits between the thresholds and holds %0d", NAME, pin - vss, on);
                mid_warned = 1;
            end
        end
    endtask

    // A pin set at time zero may change before the always block waits, so it is read once
    // more after the testbench's first assignments.
    initial begin
        on = 0;
        #0 evaluate;
    end

    // An unpowered trigger holds its state, so the pins may be set before the supply.
    always @(pin or vdd or vss)
        evaluate;

endmodule


// the trimmed buffer: pbuf with the offset-trim DAC's pins, trim6 the sign and trim0 to trim5
// the magnitude, so out - in moves by the code times TRIM_STEP
module pbuf_trimmed #(
    parameter real CLOAD = 5.0e-12,
    parameter integer SEED = 1,
    parameter bit SWAPPED = 0,
    parameter real STEP_PS = 1000.0,
    parameter real TRIM_STEP = 73.2e-6,  // V, input-referred, the DAC's unit current over GM1
    parameter real IDD_TRIM = 16.72e-6    // A, the DAC's own, the same at every code
) (
    input real in,
    input real en,
    input real vdd,
    input real vss,
    input real trim0,
    input real trim1,
    input real trim2,
    input real trim3,
    input real trim4,
    input real trim5,
    input real trim6,
    output real out,
    output real idd
);

    wire [6:0] code;

    pbuf_pin #(.NAME("trim0")) pin0 (.pin(trim0), .vdd(vdd), .vss(vss), .on(code[0]));
    pbuf_pin #(.NAME("trim1")) pin1 (.pin(trim1), .vdd(vdd), .vss(vss), .on(code[1]));
    pbuf_pin #(.NAME("trim2")) pin2 (.pin(trim2), .vdd(vdd), .vss(vss), .on(code[2]));
    pbuf_pin #(.NAME("trim3")) pin3 (.pin(trim3), .vdd(vdd), .vss(vss), .on(code[3]));
    pbuf_pin #(.NAME("trim4")) pin4 (.pin(trim4), .vdd(vdd), .vss(vss), .on(code[4]));
    pbuf_pin #(.NAME("trim5")) pin5 (.pin(trim5), .vdd(vdd), .vss(vss), .on(code[5]));
    pbuf_pin #(.NAME("trim6")) pin6 (.pin(trim6), .vdd(vdd), .vss(vss), .on(code[6]));

    // The DAC's current at a folding node acts as an input-referred shift, which the model
    // adds behind its range check, so a trimmed input at 1.4 V does not warn. Current into
    // drain_n (trim6 low) raises out.
    real shift = 0.0;
    real idd_amp;

    always @(code)
        shift = (code[6] ? -1.0 : 1.0) * code[5:0] * TRIM_STEP;

    always @(idd_amp)
        idd = idd_amp + IDD_TRIM;

    pbuf_amp #(.CLOAD(CLOAD), .SEED(SEED), .SWAPPED(SWAPPED), .STEP_PS(STEP_PS), .FOLLOWER(1)) amp (
        .inp(in), .inn(0.0), .trim(shift), .en(en), .vdd(vdd), .vss(vss), .out(out), .idd(idd_amp)
    );

    task share(input real capacitance, input real voltage);
        amp.share(capacitance, voltage);
    endtask

endmodule
