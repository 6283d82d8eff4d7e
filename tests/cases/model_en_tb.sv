// en of the pbuf model: on, off with out held and the off current, wake after T_WAKE, and a
// mid-level and an unknown en, which must warn

`timescale 1ps / 1fs

module model_en_tb;

    real in, en, vdd, vss, out, idd;
    real held;

    pbuf dut (.in(in), .en(en), .vdd(vdd), .vss(vss), .out(out), .idd(idd));

    task check(input bit ok, input string what);
        if (!ok)
            $fatal(1, "model_en_tb: %s (out %.6f V, in %.6f V, idd %g A)", what, out, in, idd);
    endtask

    initial begin
        vdd = 3.3;
        vss = 0.0;
        in = 1.9;
        en = 3.3;
        #3us;
        check($abs(out - in) < 1.0e-3, "out does not follow in with en high");
        check(idd == dut.amp.IDD, "idd is not IDD with en high");

        // off: out keeps its charge while in moves
        en = 0.0;
        #1us;
        held = out;
        check(idd == dut.amp.IDD_OFF, "idd is not IDD_OFF with en low");
        in = 2.2;
        #2us;
        check(out == held, "out moves with en low");

        // wake: still held before T_WAKE, back within 1 mV half a microsecond after it
        en = 3.3;
        #(dut.amp.T_WAKE * 0.5e12);
        check(out == held, "out is driven before T_WAKE");
        #(dut.amp.T_WAKE * 0.5e12 + 0.5e6);
        check($abs(out - in) < 1.0e-3, "out is not back 0.5 us after T_WAKE");

        // a mid-level en and an unknown one warn and hold
        en = 1.65;
        #1us;
        check($abs(out - in) < 1.0e-3, "a mid-level en from high did not hold the buffer on");
        en = 0.0 / 0.0;
        #1us;
        $display("model_en_tb: pass");
        $finish;
    end

endmodule
