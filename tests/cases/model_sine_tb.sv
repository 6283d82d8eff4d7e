// The exact update of the pbuf model against the old forward-Euler form: a 10 mV sine at 1 MHz
// about 1.9 V, and the amplitude and phase of out in each, correlated over whole periods

`timescale 1ps / 1fs

module model_sine_tb;

    localparam real PI = 3.14159265358979;
    localparam real FREQUENCY = 1.0e6;
    localparam real AMPLITUDE = 10.0e-3;
    localparam integer POINTS = 1000;
    localparam integer SETTLE_PERIODS = 2;
    localparam integer PERIODS = 3;

    real in, en, vdd, vss, out_exact, out_euler, idd_exact, idd_euler;
    real phase;
    real exact_re = 0.0, exact_im = 0.0, euler_re = 0.0, euler_im = 0.0;
    integer k;

    pbuf exact (.in(in), .en(en), .vdd(vdd), .vss(vss), .out(out_exact), .idd(idd_exact));
    pbuf_euler euler (.in(in), .vdd(vdd), .vss(vss), .out(out_euler), .idd(idd_euler));

    initial begin
        vdd = 3.3;
        vss = 0.0;
        en = 3.3;
        in = 1.9;
        #2us;
        for (k = 0; k < (SETTLE_PERIODS + PERIODS) * POINTS; k = k + 1) begin
            phase = 2.0 * PI * (k % POINTS) / POINTS;
            in = 1.9 + AMPLITUDE * $sin(phase);
            #(1.0e12 / (FREQUENCY * POINTS));
            if (k >= SETTLE_PERIODS * POINTS) begin
                exact_re = exact_re + (out_exact - 1.9) * $sin(phase);
                exact_im = exact_im + (out_exact - 1.9) * $cos(phase);
                euler_re = euler_re + (out_euler - 1.9) * $sin(phase);
                euler_im = euler_im + (out_euler - 1.9) * $cos(phase);
            end
        end
        $display("model_sine_tb: exact %.6e %.6e euler %.6e %.6e", exact_re, exact_im, euler_re, euler_im);
        $finish;
    end

endmodule
