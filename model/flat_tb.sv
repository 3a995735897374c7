// Testbench with the flat bench's stimulus, printing the mean of OUT - REF

`timescale 1ps/1fs

module flat_tb;

    localparam real PI = 3.14159265358979323846;

    reg vdd = 1'b1;
    reg vss = 1'b0;
    reg en = 1'b1;
    reg pd = 1'b0;
    real inp = 0.0;
    real inn = 0.0;
    wire real out, ref_level;

    real amp, freq, stop, from;
    real now, next, vin, sum, span;

    kabenv dut (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .EN(en), .PD(pd),
        .OUT(out), .REF(ref_level)
    );

    initial begin
        stop = 1.5e-6;
        from = 1.4e-6;
        if (!$value$plusargs("amp=%f", amp))
            $fatal(1, "flat_tb: give the carrier amplitude as +amp=VOLTS");
        if (!$value$plusargs("freq=%f", freq))
            $fatal(1, "flat_tb: give the carrier frequency as +freq=HZ");
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("from=%f", from));
        if (!(from >= 0.0 && from < stop))
            $fatal(1, "flat_tb: window from %g to %g s is empty", from, stop);
        sum = 0.0;
        span = 0.0;
    end

    // OUT holds from this step to the next. The model holds each input over a whole step, so
    // the next one is the carrier at the middle of that step, which leaves no half-step delay.
    always @(dut.stepped) begin
        now = $realtime * 1e-12;
        if (now + 0.5 * dut.step > from && now + 0.5 * dut.step < stop) begin
            sum = sum + (out - ref_level) * dut.step;
            span = span + dut.step;
        end

        next = now + dut.step;
        vin = amp * $sin(2.0 * PI * freq * (next + 0.5 * dut.step));
        inp = 0.5 * vin;
        inn = -0.5 * vin;

        if (next + 0.5 * dut.step >= stop) begin
            if (span <= 0.0)
                $fatal(1, "flat_tb: no step fell between %g and %g s", from, stop);
            $display("model_out_mv = %.9g", 1e3 * sum / span);
            $finish(0);
        end
    end

endmodule
