// Loop gain of the pbuf model by series injection between out and inn, as in the loop bench
//
// pbuf_amp reads inn once a step and holds it, so the loop through its port carries half a
// step of delay. At STEP_PS = 20 that is 0.04 deg at 11 MHz. Each tone has a whole number of
// steps in its period, so the correlation over whole periods leaves out's DC level out
// exactly. Prints "tone <Hz> <re> <im>" of T = -out / inn for each tone, then "done".

`timescale 1ps / 1fs

module loop_tb #(
    parameter real VDD = 3.3,
    parameter real STEP_PS = 20.0
);

    localparam real PI = 3.14159265358979;
    localparam real AMPLITUDE = 1.0e-3;
    localparam integer SETTLE_PERIODS = 4;
    localparam integer MEASURE_PERIODS = 2;
    localparam real SETTLE_MIN = 300.0e-9;

    // 4 to 32 MHz, twelve a decade
    localparam integer TONES = 10;
    real frequencies [0:TONES-1] = '{4.0e6, 5.04e6, 6.34e6, 7.98e6, 10.0e6,
                                     12.6e6, 15.9e6, 20.0e6, 25.2e6, 31.7e6};

    real in, vdd, vss, inn, out, idd;
    real injection = 0.0;

    pbuf_amp #(.STEP_PS(STEP_PS)) amp (
        .inp(in), .inn(inn), .trim(0.0), .en(vdd), .vdd(vdd), .vss(vss), .out(out), .idd(idd)
    );

    always @(out or injection)
        inn = out + injection;

    real step_s;
    integer period, settle, total, k, tone;
    real phase, out_re, out_im, inn_re, inn_im, gain_re, gain_im, magnitude;

    initial begin
        in = 1.9;
        vdd = VDD;
        vss = 0.0;
        step_s = STEP_PS * 1.0e-12;
        #(STEP_PS / 2.0);
        for (tone = 0; tone < TONES; tone = tone + 1) begin
            period = $rtoi(1.0 / (frequencies[tone] * step_s) + 0.5);
            settle = SETTLE_PERIODS * period;
            if (settle * step_s < SETTLE_MIN)
                settle = $rtoi(SETTLE_MIN / (period * step_s) + 1.0) * period;
            total = settle + MEASURE_PERIODS * period;
            out_re = 0.0;
            out_im = 0.0;
            inn_re = 0.0;
            inn_im = 0.0;

            // Halfway between the model's updates, out and the inn that the model read with
            // it are taken first, then the injection for the next step is set.
            for (k = 0; k < total; k = k + 1) begin
                phase = 2.0 * PI * (k % period) / period;
                if (k >= settle) begin
                    out_re = out_re + (out - in) * $cos(phase);
                    out_im = out_im - (out - in) * $sin(phase);
                    inn_re = inn_re + (inn - in) * $cos(phase);
                    inn_im = inn_im - (inn - in) * $sin(phase);
                end
                injection = AMPLITUDE * $sin(2.0 * PI * ((k + 1) % period) / period);
                #(STEP_PS);
            end

            // T = -out / inn
            magnitude = inn_re * inn_re + inn_im * inn_im;
            gain_re = -(out_re * inn_re + out_im * inn_im) / magnitude;
            gain_im = -(out_im * inn_re - out_re * inn_im) / magnitude;
            $display("tone %.6e %.9e %.9e", 1.0 / (period * step_s), gain_re, gain_im);
        end
        $display("done");
        $finish;
    end

endmodule
