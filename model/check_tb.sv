// Known-answer runs of the model, one scenario a run, printing name = value figures

`timescale 1ps/1fs

module check_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real NEVER = -1.0;
    localparam integer SINE = 0, DC = 1, DECAY = 2, MODES = 3;

    reg vdd = 1'b1;
    reg vss = 1'b0;
    reg en = 1'b1;
    reg pd = 1'b0;
    real inp = 0.0;
    real inn = 0.0;
    wire real out, ref_level;

    string scenario;
    integer kind;
    real amp, freq, level, off, from, stop;
    real now, next, step, vin, middle;

    kabenv dut (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .EN(en), .PD(pd),
        .OUT(out), .REF(ref_level)
    );

    // sine: in-phase and quadrature sums of the OTA and high-pass outputs
    real y_sine, y_cosine, vr_sine, vr_cosine, vf_sine, vf_cosine, samples, out_sum, out_span;

    // decay: OUT 50 and 110 ns after the carrier stops
    real early, late;

    // modes: levels, off-state peaks and wake-up delays
    real out_start, ref_start, on_sum, on_span;
    real off_pd, off_en, off_x, hold_a, hold_b;
    real wake_a, wake_b, wake_c, level_a_sum, level_a_span, level_b_sum, level_b_span, ref_a, ref_b;
    reg started;

    function real peak_of(input real so_far);
        peak_of = so_far;
        if ($abs(out) > peak_of)
            peak_of = $abs(out);
        if ($abs(ref_level) > peak_of)
            peak_of = $abs(ref_level);
    endfunction

    function real phase_of(input real sine, input real cosine);
        phase_of = $atan2(cosine, sine) * 180.0 / PI;
    endfunction

    function real wrapped(input real degrees);
        wrapped = degrees;
        while (wrapped > 180.0)
            wrapped = wrapped - 360.0;
        while (wrapped <= -180.0)
            wrapped = wrapped + 360.0;
    endfunction

    function bit between(input real start, input real finish);
        between = now + 0.5 * step > start && now + 0.5 * step < finish;
    endfunction

    initial begin
        amp = 0.0;
        freq = 0.0;
        level = 0.0;
        off = 0.5e-6;
        from = 0.0;
        stop = 1e-6;
        if (!$value$plusargs("case=%s", scenario))
            $fatal(1, "check_tb: give the scenario as +case=NAME");
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("freq=%f", freq));
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("off=%f", off));
        void'($value$plusargs("from=%f", from));
        void'($value$plusargs("stop=%f", stop));
        if (scenario == "sine")
            kind = SINE;
        else if (scenario == "dc")
            kind = DC;
        else if (scenario == "decay")
            kind = DECAY;
        else if (scenario == "modes")
            kind = MODES;
        else
            $fatal(1, "check_tb: unknown scenario %s", scenario);
        if (kind == DECAY)
            stop = off + 0.12e-6;
        if (kind == MODES)
            stop = 2.0e-6;

        y_sine = 0.0;
        y_cosine = 0.0;
        vr_sine = 0.0;
        vr_cosine = 0.0;
        vf_sine = 0.0;
        vf_cosine = 0.0;
        samples = 0.0;
        out_sum = 0.0;
        out_span = 0.0;
        early = NEVER;
        late = NEVER;
        on_sum = 0.0;
        on_span = 0.0;
        off_pd = 0.0;
        off_en = 0.0;
        off_x = 0.0;
        hold_a = 0.0;
        hold_b = 0.0;
        wake_a = NEVER;
        wake_b = NEVER;
        wake_c = NEVER;
        level_a_sum = 0.0;
        level_b_sum = 0.0;
        level_a_span = 0.0;
        level_b_span = 0.0;
        started = 1'b0;
    end

    // At each step OUT and REF hold from now to next, while the internal states have already
    // been stepped to next. Inputs are set for the step from next, at its middle.
    always @(dut.stepped) begin
        step = dut.step;
        now = $realtime * 1e-12;
        next = now + step;

        if (kind == SINE) begin
            if (next > from + 0.5 * step && next < stop + 0.5 * step) begin
                y_sine = y_sine + dut.y * $sin(2.0 * PI * freq * next);
                y_cosine = y_cosine + dut.y * $cos(2.0 * PI * freq * next);
                vr_sine = vr_sine + dut.vr * $sin(2.0 * PI * freq * next);
                vr_cosine = vr_cosine + dut.vr * $cos(2.0 * PI * freq * next);
                vf_sine = vf_sine + dut.vf * $sin(2.0 * PI * freq * next);
                vf_cosine = vf_cosine + dut.vf * $cos(2.0 * PI * freq * next);
                samples = samples + 1.0;
            end
            if (between(from, stop)) begin
                out_sum = out_sum + (out - ref_level) * step;
                out_span = out_span + step;
            end
        end

        if (kind == DECAY) begin
            if (early == NEVER && now > off + 50e-9 - 0.5 * step)
                early = out;
            if (late == NEVER && now > off + 110e-9 - 0.5 * step)
                late = out;
        end

        if (kind == MODES) begin
            if (!started) begin
                out_start = out;
                ref_start = ref_level;
                started = 1'b1;
            end
            if (between(0.3e-6, 0.4e-6)) begin
                on_sum = on_sum + (out - ref_level) * step;
                on_span = on_span + step;
            end
            if (between(0.4e-6, 0.6e-6))
                off_pd = peak_of(off_pd);
            if (between(0.6e-6, 0.6e-6 + dut.wake_t))
                hold_a = peak_of(hold_a);
            if (wake_a == NEVER && between(0.6e-6, 1.0e-6) && out > 1e-3)
                wake_a = now - 0.6e-6;
            if (between(0.9e-6, 1.0e-6)) begin
                level_a_sum = level_a_sum + (out - ref_level) * step;
                level_a_span = level_a_span + step;
                ref_a = ref_level;
            end
            if (between(1.0e-6, 1.2e-6))
                off_en = peak_of(off_en);
            if (between(1.2e-6, 1.2e-6 + dut.wake_t))
                hold_b = peak_of(hold_b);
            if (wake_b == NEVER && between(1.2e-6, 1.6e-6) && out > 1e-3)
                wake_b = now - 1.2e-6;
            if (between(1.5e-6, 1.6e-6)) begin
                level_b_sum = level_b_sum + (out - ref_level) * step;
                level_b_span = level_b_span + step;
                ref_b = ref_level;
            end
            if (between(1.6e-6, 1.7e-6))
                off_x = peak_of(off_x);
            if (wake_c == NEVER && between(1.7e-6, 2.0e-6) && out > 1e-3)
                wake_c = now - 1.7e-6;
        end

        // stimulus for the step from next
        middle = next + 0.5 * step;
        vin = 0.0;
        if (kind == SINE || kind == MODES)
            vin = amp * $sin(2.0 * PI * freq * middle);
        if (kind == DECAY && middle < off)
            vin = amp * $sin(2.0 * PI * freq * middle);
        if (kind == DC)
            vin = level;
        inp = 0.5 * vin;
        inn = -0.5 * vin;

        // modes: PD high, then EN raised before PD falls, then PD lowered before EN rises,
        // then EN unknown
        if (kind == MODES) begin
            en = 1'b1;
            pd = 1'b0;
            if (next >= 0.4e-6 && next < 0.6e-6)
                pd = 1'b1;
            if (next >= 0.5e-6 && next < 0.55e-6)
                en = 1'b0;
            if (next >= 1.0e-6 && next < 1.2e-6)
                en = 1'b0;
            if (next >= 1.1e-6 && next < 1.15e-6)
                pd = 1'b1;
            if (next >= 1.6e-6 && next < 1.7e-6)
                en = 1'bx;
        end

        if (next + 0.5 * step >= stop) begin
            if (kind == SINE) begin
                $display("y_inphase = %.9g", 2.0 * y_sine / samples / amp);
                $display("y_gain = %.9g", 2.0 * $sqrt(y_sine * y_sine + y_cosine * y_cosine) / samples / amp);
                $display("y_phase_deg = %.9g", phase_of(y_sine, y_cosine));
                $display("vr_gain = %.9g", $sqrt((vr_sine * vr_sine + vr_cosine * vr_cosine)
                                                  / (y_sine * y_sine + y_cosine * y_cosine)));
                $display("vr_phase_deg = %.9g", wrapped(phase_of(vr_sine, vr_cosine) - phase_of(y_sine, y_cosine)));
                $display("filtered_gain = %.9g", $sqrt((vf_sine * vf_sine + vf_cosine * vf_cosine)
                                                        / (y_sine * y_sine + y_cosine * y_cosine)));
                $display("out_ref_mean = %.9g", out_sum / out_span);
            end
            if (kind == DC) begin
                $display("vr = %.9g", dut.vr);
                $display("rect_current = %.9g", dut.i);
                $display("gate = %.9g", dut.xp);
                $display("store = %.9g", dut.u);
                $display("store_error = %.9g", dut.u - dut.xp);
                $display("out_ref = %.9g", out - ref_level);
            end
            if (kind == DECAY) begin
                $display("out_early = %.9g", early);
                $display("decay_slope = %.9g", (late - early) / 60e-9);
            end
            if (kind == MODES) begin
                $display("out_start = %.9g", out_start);
                $display("ref_start = %.9g", ref_start);
                $display("on_level = %.9g", on_sum / on_span);
                $display("off_pd = %.9g", off_pd);
                $display("hold_a = %.9g", hold_a);
                $display("wake_a = %.9g", wake_a);
                $display("level_a = %.9g", level_a_sum / level_a_span);
                $display("ref_a = %.9g", ref_a);
                $display("off_en = %.9g", off_en);
                $display("hold_b = %.9g", hold_b);
                $display("wake_b = %.9g", wake_b);
                $display("level_b = %.9g", level_b_sum / level_b_span);
                $display("ref_b = %.9g", ref_b);
                $display("off_x = %.9g", off_x);
                $display("wake_c = %.9g", wake_c);
            end
            $finish(0);
        end
    end

endmodule
