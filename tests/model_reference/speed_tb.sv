// Speed bench of the pbuf model: a 10 kHz sine of 0.5 V about 1.9 V for 200 us, with out's
// extremes printed at the end. Compiled with +define+EULER it runs the old form instead.

`timescale 1ps / 1fs

module speed_tb;

    localparam real PI = 3.14159265358979;
    localparam real FREQUENCY = 10.0e3;
    localparam real DURATION = 200.0e-6;
    localparam real UPDATE = 50.0e-9;

    real in, vdd, vss, en, out, idd;
    real low = 10.0;
    real high = -10.0;
    real time_s;

`ifdef EULER
    pbuf_euler dut (.in(in), .vdd(vdd), .vss(vss), .out(out), .idd(idd));
`else
    pbuf dut (.in(in), .vdd(vdd), .vss(vss), .en(en), .out(out), .idd(idd));
`endif

    // the source moves every 50 ns, 2000 points a period
    initial begin
        vdd = 3.3;
        vss = 0.0;
        en = 3.3;
        in = 1.9;
        time_s = 0.0;
        while (time_s < DURATION) begin
            in = 1.9 + 0.5 * $sin(2.0 * PI * FREQUENCY * time_s);
            #(UPDATE * 1.0e12);
            time_s = time_s + UPDATE;
            if (time_s > 10.0e-6) begin
                if (out < low)
                    low = out;
                if (out > high)
                    high = out;
            end
        end
        $display("speed_tb: out from %.6f to %.6f V", low, high);
        $finish;
    end

endmodule
