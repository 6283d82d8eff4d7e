// Self-checking trim testbench of pbuf_trimmed: out - in against the code's level times the step

`timescale 1ps / 1fs

module trim_tb #(
    parameter real VDD = 3.3,
    parameter real EXPECTED_STEP = 0.0,   // V, zero takes the model's own TRIM_STEP
    parameter real TOLERANCE = 0.5e-6,    // V, on every shift
    parameter real SETTLE = 1.0e-6        // s after each code change
);

    real in, en, vdd, vss, out, idd;
    real trim [0:6];

    pbuf_trimmed dut (
        .in(in), .en(en), .vdd(vdd), .vss(vss),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]),
        .trim4(trim[4]), .trim5(trim[5]), .trim6(trim[6]),
        .out(out), .idd(idd)
    );

    // levels to check, positive where out rises
    localparam integer LEVELS = 7;
    integer levels [0:LEVELS-1] = '{1, 63, -63, -1, 42, -21, 0};

    real step;
    real reference;
    real worst = 0.0;
    integer checks = 0;

    task automatic set_code(input integer level, input bit sign);
        integer magnitude = level < 0 ? -level : level;
        for (integer index = 0; index < 6; index = index + 1)
            trim[index] = magnitude[index] ? vdd : vss;
        trim[6] = sign ? vdd : vss;
    endtask

    task automatic check(input integer level, input string name);
        real shift, error;
        #(SETTLE * 1.0e12);
        shift = out - in - reference;
        error = shift - level * step;
        $display("code %s: out - in moved by %.3f uV, expected %.3f uV, error %.4f uV",
                 name, shift * 1.0e6, level * step * 1.0e6, error * 1.0e6);
        if (error < 0.0)
            error = -error;
        if (error > TOLERANCE)
            $fatal(1, "trim_tb: code %s moves out - in by %.3f uV instead of %.3f uV, more than %.2f uV off",
                   name, shift * 1.0e6, level * step * 1.0e6, TOLERANCE * 1.0e6);
        if (error > worst)
            worst = error;
        checks = checks + 1;
    endtask

    // one pin moved in 10 mV steps, its buffer's state checked against both thresholds at each
    task automatic sweep_pin(input integer index, input real from, input real to);
        integer count = $rtoi((to > from ? to - from : from - to) / 0.01 + 0.5);
        real level;
        bit state = dut.code[index];
        for (integer k = 0; k <= count; k = k + 1) begin
            level = from + (to - from) * k / count;
            trim[index] = level;
            #1000;
            if (level - vss >= 2.03 / 3.3 * (vdd - vss))
                state = 1;
            else if (level - vss <= 1.17 / 3.3 * (vdd - vss))
                state = 0;
            if (dut.code[index] !== state)
                $fatal(1, "trim_tb: trim%0d at %.3f V reads %0d instead of %0d",
                       index, level, dut.code[index], state);
        end
    endtask

    initial begin
        step = EXPECTED_STEP != 0.0 ? EXPECTED_STEP : dut.TRIM_STEP;
        vss = 0.0;
        vdd = VDD;
        en = VDD;
        in = 1.9;
        set_code(0, 0);

        // the sample's own offset at code zero
        #(SETTLE * 1.0e12);
        reference = out - in;
        $display("out - in at code zero %.3f uV, step %.4f uV", reference * 1.0e6, step * 1.0e6);

        for (integer k = 0; k < LEVELS; k = k + 1) begin
            set_code(levels[k], levels[k] < 0);
            check(levels[k], $sformatf("%0d", levels[k]));
        end

        // sign and magnitude hold zero twice
        set_code(0, 1);
        check(0, "-0");

        // a slow pin through both thresholds and back
        set_code(0, 0);
        sweep_pin(0, vss, vdd);
        sweep_pin(0, vdd, vss);
        check(0, "0 after a slow trim0");

        if (idd != dut.amp.IDD + dut.IDD_TRIM)
            $fatal(1, "trim_tb: idd is %.3f uA instead of the buffer's and the DAC's %.3f uA",
                   idd * 1.0e6, (dut.amp.IDD + dut.IDD_TRIM) * 1.0e6);

        $display("trim_tb: pass, %0d codes within %.2f uV of the level times %.4f uV (worst %.4f uV)",
                 checks, TOLERANCE * 1.0e6, step * 1.0e6, worst * 1.0e6);
        $finish;
    end

endmodule
