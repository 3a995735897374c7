// Real-number model of the kabenv envelope detector, with the parameters fitted to the
// transistor benches. We step the OTA, coupling high-pass, rectifier and peak detector in fixed
// steps, exactly for the linear stages and with a split step for the store. The chain runs only
// while powered, enabled and not powered down, and after each wake-up it first waits wake_t in
// its reset state.

`timescale 1ps/1fs

module kabenv #(
    parameter real dt = 1e-12
) (
    input  wire VDD,
    input  wire VSS,
    input  real INP,
    input  real INN,
    input  wire EN,
    input  wire PD,
    output real OUT,
    output real REF
);

    localparam integer COUNT = 22;
    localparam real PI = 3.14159265358979323846;

    // parameters from the file
    real ota_gain, ota_fz, ota_fp, ota_f0, ota_q, ota_vsat;
    real hpf_gain, hpf_fc;
    real rect_gm, rect_vos, rect_vb, rect_vc, rect_band, rect_tau;
    real pkd_r, pkd_tau_in, pkd_vt, pkd_id, pkd_cs, pkd_tau_out;
    real ref_v, wake_t;

    // step and its constants
    real step;
    real ota_x_x, ota_x_v, ota_v_x, ota_v_v, ota_in_x, ota_in_v;
    real pole_k, hpf_k, band_k, rect_k, gate_k, out_k, slew, charge_scale, decay, zero_scale, vb_squared;
    real delay;
    integer wake_steps;

    // states
    real vin, limited, x, v, yp, y, magnitude, h, vr, vf, i_s, i, xp, u, o, u_r, o_r;
    reg active, was_active;
    integer hold;

    event stepped;

    real values [0:COUNT-1];
    integer seen [0:COUNT-1];
    string problem;

    function string name_of(input integer index);
        case (index)
            0:  name_of = "ota_gain";
            1:  name_of = "ota_fz";
            2:  name_of = "ota_f0";
            3:  name_of = "ota_q";
            4:  name_of = "ota_vsat";
            5:  name_of = "hpf_gain";
            6:  name_of = "hpf_fc";
            7:  name_of = "rect_gm";
            8:  name_of = "rect_vos";
            9:  name_of = "rect_vb";
            10: name_of = "rect_tau";
            11: name_of = "pkd_r";
            12: name_of = "pkd_tau_in";
            13: name_of = "pkd_vt";
            14: name_of = "pkd_id";
            15: name_of = "pkd_cs";
            16: name_of = "pkd_tau_out";
            17: name_of = "ref_v";
            18: name_of = "wake_t";
            19: name_of = "ota_fp";
            20: name_of = "rect_vc";
            21: name_of = "rect_band";
            default: name_of = "?";
        endcase
    endfunction

    // case on a string fails in Icarus 12, so names are compared one by one
    function integer index_of(input string name);
        integer index;
        index_of = -1;
        for (index = 0; index < COUNT; index = index + 1)
            if (name == name_of(index))
                index_of = index;
    endfunction

    // a plain decimal number: sign, digits with an optional point, optional exponent
    function bit is_number(input string text);
        integer position, digits, exponent_digits;
        bit good;
        good = 1;
        position = 0;
        digits = 0;
        exponent_digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position = position + 1;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            digits = digits + 1;
            position = position + 1;
        end
        if (position < text.len() && text[position] == ".") begin
            position = position + 1;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                digits = digits + 1;
                position = position + 1;
            end
        end
        if (digits == 0)
            good = 0;
        if (good && position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position = position + 1;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position = position + 1;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                exponent_digits = exponent_digits + 1;
                position = position + 1;
            end
            if (exponent_digits == 0)
                good = 0;
        end
        if (position != text.len())
            good = 0;
        is_number = good;
    endfunction

    // one "name value" line, leaving the first fault found in problem
    task take_line(input string path, input integer line, input integer count,
                   input string name, input string text);
        integer index;
        real value;
        index = index_of(name);
        if (count == 0 || name[0] == "#")
            ;
        else if (count != 2)
            $sformat(problem, "%s line %0d: expected a name and a value, found %0d words",
                     path, line, count);
        else if (index < 0)
            $sformat(problem, "%s line %0d: unknown parameter %s", path, line, name);
        else if (seen[index] != 0)
            $sformat(problem, "%s line %0d: parameter %s repeated, first given on line %0d",
                     path, line, name, seen[index]);
        else if (!is_number(text) || $sscanf(text, "%f", value) != 1)
            $sformat(problem, "%s line %0d: value of %s is not a number: %s", path, line, name, text);
        else begin
            values[index] = value;
            seen[index] = line;
        end
    endtask

    // Icarus 12 cannot $fgets into a string, so the file is read a character at a time.
    task read_parameters(input string path);
        integer handle, character, line, count, index;
        reg [7:0] letter;
        string word, name, text;
        for (index = 0; index < COUNT; index = index + 1)
            seen[index] = 0;
        problem = "";
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $sformat(problem, "cannot open parameter file %s", path);
        end else begin
            line = 1;
            count = 0;
            word = "";
            name = "";
            text = "";
            character = $fgetc(handle);
            while (character != -1 && problem == "") begin
                if (character == 32 || character == 9 || character == 13 || character == 10) begin
                    if (word.len() > 0) begin
                        count = count + 1;
                        if (count == 1)
                            name = word;
                        else if (count == 2)
                            text = word;
                        word = "";
                    end
                    if (character == 10) begin
                        take_line(path, line, count, name, text);
                        line = line + 1;
                        count = 0;
                    end
                end else begin
                    letter = character;
                    word = {word, string'(letter)};
                end
                character = $fgetc(handle);
            end
            if (word.len() > 0) begin
                count = count + 1;
                if (count == 1)
                    name = word;
                else if (count == 2)
                    text = word;
            end
            if (problem == "")
                take_line(path, line, count, name, text);
            $fclose(handle);
        end

        for (index = 0; index < COUNT; index = index + 1)
            if (problem == "" && seen[index] == 0)
                $sformat(problem, "%s: parameter %s is missing", path, name_of(index));

        // the steps need positive frequencies, time constants and store; a zero may lie in
        // either half-plane
        for (index = 0; index < COUNT; index = index + 1)
            if (problem == "")
                case (index)
                    2, 3, 4, 6, 10, 12, 13, 15, 16, 19, 20, 21:
                        if (!(values[index] > 0.0))
                            $sformat(problem, "%s: parameter %s must be positive, not %g",
                                     path, name_of(index), values[index]);
                    1:
                        if (values[index] == 0.0)
                            $sformat(problem, "%s: parameter %s must not be zero",
                                     path, name_of(index));
                    9, 14, 18:
                        if (values[index] < 0.0)
                            $sformat(problem, "%s: parameter %s must not be negative, not %g",
                                     path, name_of(index), values[index]);
                    default: ;
                endcase

        if (problem != "")
            $fatal(1, "kabenv: %s", problem);

        ota_gain    = values[0];
        ota_fz      = values[1];
        ota_f0      = values[2];
        ota_q       = values[3];
        ota_vsat    = values[4];
        hpf_gain    = values[5];
        hpf_fc      = values[6];
        rect_gm     = values[7];
        rect_vos    = values[8];
        rect_vb     = values[9];
        rect_tau    = values[10];
        pkd_r       = values[11];
        pkd_tau_in  = values[12];
        pkd_vt      = values[13];
        pkd_id      = values[14];
        pkd_cs      = values[15];
        pkd_tau_out = values[16];
        ref_v       = values[17];
        wake_t      = values[18];
        ota_fp      = values[19];
        rect_vc     = values[20];
        rect_band   = values[21];
    endtask

    // OTA pole pair over one step, exact for an input held over the step. We keep v = x'/w0 as
    // the second state so that every entry of the matrix is near w0 dt, carry the input as a
    // third row, and take the exponential as a Taylor series after scaling by a power of two.
    real m [0:8], e [0:8], term [0:8], next [0:8];

    task ota_step_matrix;
        real w0, scale;
        integer row, column, k, power, squarings;
        w0 = 2.0 * PI * ota_f0;
        scale = w0 * step * (1.0 + 1.0 / ota_q);
        squarings = 0;
        while (scale > 0.1) begin
            scale = scale / 2.0;
            squarings = squarings + 1;
        end
        scale = step / (2.0 ** squarings);
        for (k = 0; k < 9; k = k + 1)
            m[k] = 0.0;
        m[1] = w0 * scale;
        m[3] = -w0 * scale;
        m[4] = -w0 / ota_q * scale;
        m[5] = w0 * scale;

        for (k = 0; k < 9; k = k + 1) begin
            e[k] = (k % 4 == 0) ? 1.0 : 0.0;
            term[k] = e[k];
        end
        for (power = 1; power <= 16; power = power + 1) begin
            for (row = 0; row < 3; row = row + 1)
                for (column = 0; column < 3; column = column + 1)
                    next[3 * row + column] = (term[3 * row] * m[column] + term[3 * row + 1] * m[3 + column]
                                              + term[3 * row + 2] * m[6 + column]) / power;
            for (k = 0; k < 9; k = k + 1) begin
                term[k] = next[k];
                e[k] = e[k] + term[k];
            end
        end
        for (power = 0; power < squarings; power = power + 1) begin
            for (row = 0; row < 3; row = row + 1)
                for (column = 0; column < 3; column = column + 1)
                    next[3 * row + column] = e[3 * row] * e[column] + e[3 * row + 1] * e[3 + column]
                                             + e[3 * row + 2] * e[6 + column];
            for (k = 0; k < 9; k = k + 1)
                e[k] = next[k];
        end

        ota_x_x = e[0];
        ota_x_v = e[1];
        ota_in_x = e[2];
        ota_v_x = e[3];
        ota_v_v = e[4];
        ota_in_v = e[5];
    endtask

    // every state at rest, with the stores and filters at store volts from their idle level
    task set_states(input real store);
        x = 0.0;
        v = 0.0;
        yp = 0.0;
        y = 0.0;
        h = 0.0;
        vr = 0.0;
        vf = 0.0;
        i_s = 0.0;
        i = 0.0;
        xp = 0.0;
        u = store;
        o = store;
        u_r = store;
        o_r = store;
    endtask

    // follower charging then constant-current decay, written so the exponential never overflows
    function real store_step(input real gate, input real store);
        real z;
        z = (gate - store) / pkd_vt;
        if (z > 30.0)
            store_step = store + pkd_vt * (z + $ln(charge_scale) + $ln(1.0 + $exp(-z) / charge_scale)) - decay;
        else
            store_step = store + pkd_vt * $ln(1.0 + charge_scale * $exp(z)) - decay;
    endfunction

    initial begin
        string path;
        real new_x;

        // +step overrides dt, so long records need no rebuild
        step = dt;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "kabenv: no parameter file, give +params=PATH");
        if ($value$plusargs("step=%f", step) && !(step >= 1e-15))
            $fatal(1, "kabenv: step %g is below the 1 fs resolution", step);
        step = $rtoi(step * 1e15 + 0.5) * 1e-15;
        read_parameters(path);

        ota_step_matrix;
        pole_k = 1.0 - $exp(-step * 2.0 * PI * ota_fp);
        hpf_k = 1.0 - $exp(-step * 2.0 * PI * hpf_fc);
        band_k = 1.0 - $exp(-step * 2.0 * PI * rect_band);
        rect_k = 1.0 - $exp(-step / rect_tau);
        gate_k = 1.0 - $exp(-step / pkd_tau_in);
        out_k = 1.0 - $exp(-step / pkd_tau_out);
        slew = pkd_id / pkd_cs;
        decay = slew * step;
        charge_scale = decay / pkd_vt;
        zero_scale = ota_f0 / ota_fz;
        vb_squared = rect_vb * rect_vb;
        delay = step * 1e12;
        wake_steps = $rtoi(wake_t / step + 0.5);

        // idle operating point, unless the first step finds the macro off
        set_states(0.0);
        was_active = 1'b1;
        hold = 0;

        // Yield once so that time-0 initial blocks have set the pins and testbenches are waiting on
        // stepped before the first step.
        #0;

        forever begin
            active = (VDD === 1'b1) && (VSS === 1'b0) && (EN === 1'b1) && (PD === 1'b0);
            vin = INP - INN;

            if (!active) begin
                set_states(-ref_v);
                hold = 0;
            end else if (!was_active) begin
                hold = wake_steps;
            end
            was_active = active;

            // outputs of the state at this step, then the step to the next
            if (!active) begin
                OUT = 0.0;
                REF = 0.0;
            end else begin
                OUT = ref_v + o;
                REF = ref_v + o_r;
            end

            if (active && hold > 0) begin
                hold = hold - 1;
            end else if (active) begin
                // the soft limit is the input pair's, so the poles filter its harmonics
                limited = ota_vsat * $tanh(vin / ota_vsat);
                new_x = ota_x_x * x + ota_x_v * v + ota_in_x * limited;
                v = ota_v_x * x + ota_v_v * v + ota_in_v * limited;
                x = new_x;
                yp = yp + (ota_gain * (x + v * zero_scale) - yp) * pole_k;
                y = yp;

                h = h + (y - h) * hpf_k;
                vr = hpf_gain * (y - h);

                vf = vf + (vr - vf) * band_k;
                magnitude = $sqrt((vf - rect_vos) * (vf - rect_vos) + vb_squared) - rect_vb;
                i_s = rect_gm * magnitude / (1.0 + magnitude / rect_vc);
                i = i + (i_s - i) * rect_k;

                xp = xp + (pkd_r * i - xp) * gate_k;
                u = store_step(xp, u);
                o = o + (u - o) * out_k;
                u_r = store_step(0.0, u_r);
                o_r = o_r + (u_r - o_r) * out_k;

                // Decayed states are flushed to zero, because arithmetic on denormal numbers
                // runs many times slower and long records spend most of their time off.
                if ($abs(x) < 1e-100 && $abs(v) < 1e-100) begin
                    x = 0.0;
                    v = 0.0;
                end
                if ($abs(h) < 1e-100)
                    h = 0.0;
                if ($abs(i) < 1e-100)
                    i = 0.0;
                if ($abs(xp) < 1e-100)
                    xp = 0.0;
            end

            -> stepped;
            #(delay);
        end
    end

endmodule
