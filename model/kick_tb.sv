// The kick of benches/kick.sp on the model: 2 pF emptied to 0 V and switched onto out at
// 0.5 us, with 5 pF of load beside it. Writes time, in and out to kick.dat.

`timescale 1ps / 1fs

module kick_tb #(
    parameter real STEP_PS = 1000.0,
    parameter real SAMPLE_PS = 100.0,
    parameter real LEVEL = 1.9
);

    localparam real CONNECT = 0.5e-6;
    localparam real END = 2.5e-6;
    localparam real ARRAY = 2.0e-12;

    real in, en, vdd, vss, out, idd;
    integer file;

    // the array is part of the load once it is connected
    pbuf #(.CLOAD(5.0e-12 + ARRAY), .STEP_PS(STEP_PS)) dut (
        .in(in), .en(en), .vdd(vdd), .vss(vss), .out(out), .idd(idd)
    );

    initial begin
        vdd = 3.3;
        vss = 0.0;
        en = 3.3;
        in = LEVEL;
        file = $fopen("kick.dat", "w");
        $fdisplay(file, "time in out");
        for (integer k = 0; k * SAMPLE_PS * 1.0e-12 <= END; k = k + 1) begin
            if (k * SAMPLE_PS * 1.0e-12 == CONNECT)
                dut.share(ARRAY, 0.0);
            #(SAMPLE_PS / 2.0);
            $fdisplay(file, "%.6e %.9f %.9f", (k + 0.5) * SAMPLE_PS * 1.0e-12, in, out);
            #(SAMPLE_PS / 2.0);
        end
        $fclose(file);
        $finish;
    end

endmodule
