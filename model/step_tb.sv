// The follower's 1 V steps of benches/follow.sp on the model: in from 1.4 to 2.4 V at 0.2 us
// and back at 1.7 us, 20 ns edges, into 5 pF. Writes time, in and out to step.dat.

`timescale 1ps / 1fs

module step_tb #(
    parameter real STEP_PS = 1000.0,
    parameter real SAMPLE_PS = 100.0
);

    localparam real RISE = 0.2e-6;
    localparam real FALL = 1.7e-6;
    localparam real EDGE = 20.0e-9;
    localparam real END = 3.2e-6;

    real in, en, vdd, vss, out, idd;
    real time_s;
    integer file;

    pbuf #(.STEP_PS(STEP_PS)) dut (.in(in), .en(en), .vdd(vdd), .vss(vss), .out(out), .idd(idd));

    function automatic real level(input real t);
        if (t < RISE)
            return 1.4;
        if (t < RISE + EDGE)
            return 1.4 + (t - RISE) / EDGE;
        if (t < FALL)
            return 2.4;
        if (t < FALL + EDGE)
            return 2.4 - (t - FALL) / EDGE;
        return 1.4;
    endfunction

    initial begin
        vdd = 3.3;
        vss = 0.0;
        en = 3.3;
        in = 1.4;
        file = $fopen("step.dat", "w");
        $fdisplay(file, "time in out");
        for (integer k = 0; k * SAMPLE_PS * 1.0e-12 <= END; k = k + 1) begin
            time_s = k * SAMPLE_PS * 1.0e-12;
            in = level(time_s);
            #(SAMPLE_PS / 2.0);
            $fdisplay(file, "%.6e %.9f %.9f", time_s + SAMPLE_PS * 0.5e-12, in, out);
            #(SAMPLE_PS / 2.0);
        end
        $fclose(file);
        $finish;
    end

endmodule
