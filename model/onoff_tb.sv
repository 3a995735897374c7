// On-off keying of the model by a 63-bit PRBS, printing the level of each bit

`timescale 1ps/1fs

module onoff_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real EDGE = 10e-9;

    reg vdd = 1'b1;
    reg vss = 1'b0;
    reg en = 1'b1;
    reg pd = 1'b0;
    real inp = 0.0;
    real inn = 0.0;
    wire real out, ref_level;

    real amp, freq, period;
    integer bits;
    real now, next, middle, vin, envelope, position, sum, span;
    integer bit_index, previous, current;
    reg [5:0] shifter;
    reg pattern [0:1023];

    kabenv dut (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .EN(en), .PD(pd),
        .OUT(out), .REF(ref_level)
    );

    initial begin
        freq = 100e6;
        period = 2e-6;
        bits = 63;
        if (!$value$plusargs("amp=%f", amp))
            $fatal(1, "onoff_tb: give the carrier amplitude as +amp=VOLTS");
        void'($value$plusargs("freq=%f", freq));
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("bits=%d", bits));
        if (bits < 2 || bits > 1024)
            $fatal(1, "onoff_tb: %0d bits is out of range", bits);

        // PRBS6, x^6 + x^5 + 1, from all ones
        shifter = 6'b111111;
        for (bit_index = 0; bit_index < bits; bit_index = bit_index + 1) begin
            pattern[bit_index] = shifter[5];
            shifter = {shifter[4:0], shifter[5] ^ shifter[4]};
        end
        sum = 0.0;
        span = 0.0;
    end

    // Each bit is read as the mean of OUT - REF over the tenth of a period ending 2 % before
    // its end, as the transistor bench's slicer reads it.
    always @(dut.stepped) begin
        now = $realtime * 1e-12;
        next = now + dut.step;
        bit_index = $rtoi((now + 0.5 * dut.step) / period);
        position = now + 0.5 * dut.step - bit_index * period;
        if (bit_index < bits && position > 0.88 * period && position < 0.98 * period) begin
            sum = sum + (out - ref_level) * dut.step;
            span = span + dut.step;
        end
        if (bit_index < bits && position >= 0.98 * period && span > 0.0) begin
            $display("bit %0d %0d %.9g", bit_index, pattern[bit_index], sum / span);
            sum = 0.0;
            span = 0.0;
        end

        // carrier for the step from next, with 10 ns envelope edges at bit changes
        middle = next + 0.5 * dut.step;
        bit_index = $rtoi(middle / period);
        position = middle - bit_index * period;
        current = (bit_index < bits) ? pattern[bit_index] : 0;
        previous = (bit_index > 0 && bit_index <= bits) ? pattern[bit_index - 1] : current;
        envelope = current;
        if (position < EDGE)
            envelope = previous + (current - previous) * position / EDGE;
        vin = amp * envelope * $sin(2.0 * PI * freq * middle);
        inp = 0.5 * vin;
        inn = -0.5 * vin;

        if (next + 0.5 * dut.step >= bits * period)
            $finish(0);
    end

endmodule
