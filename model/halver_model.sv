// Real-number model of the divider: each code's lock window, pulled frequency, swing and wake-up, and the div_clk stream.
`timescale 1ps / 1fs

module halver_model #(
    parameter string PARAMS = ""       // parameter file; +halver_params=FILE overrides it
) (
    input  real        f_in,           // input frequency (Hz)
    input  logic       pd,
    input  logic [3:0] code,
    output logic       div_clk,
    output logic       locked,
    output real        f_out,          // mean tank frequency (Hz)
    output real        swing_mv        // tank swing, differential peak to peak
);

    localparam real PI = 3.14159265358979;
    localparam int DIVIDE = 2;         // N of the injection: tank at half the input
    localparam int PRESCALE = 16;      // tank cycles to one div_clk cycle
    localparam real START_DEG = 90.0;  // worst output phase error that the divide-by-two wrap allows
    localparam real SETTLED_DEG = 5.0;
    localparam int STEPS = 720;        // integration steps over one slip of p

    // PARAMETERS, one set for each code at one corner
    real center[16];      // f_c, tank frequency at the middle of the window (Hz)
    real offset[16];      // p0, phase of p at the middle of the window (rad)
    real shape[16];       // m = n/3 from the tail current I(1 + n cos(2wt))
    real strength_low[16];    // K below the middle (Hz, tank)
    real strength_high[16];   // K above the middle (Hz, tank)
    real swing[16];           // locked tank swing (mVpp)
    real bias_time[16];       // pd release to the bias lines settled (s)
    real build_time[16];      // bias settled to full oscillation (s)
    real free_running[16];    // free-running tank frequency, clock held (Hz)
    int loaded = 0;           // mask of the codes that the file gives; a bench may give a few

    // LOADING
    initial begin
        string path;
        string line;
        int handle;
        int seen;
        int index;
        int fields;
        real values[9];

        path = PARAMS;
        void'($value$plusargs("halver_params=%s", path));
        if (path == "") $fatal(1, "halver_model: no parameter file (+halver_params=FILE)");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "halver_model: cannot open %s", path);
        seen = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f", index, values[0], values[1],
                             values[2], values[3], values[4], values[5], values[6], values[7], values[8]);
            if (fields != 10 || index < 0 || index > 15)
                $fatal(1, "halver_model: %s: cannot read line '%s'", path, line);
            if (seen[index])
                $fatal(1, "halver_model: %s: code %0d given twice", path, index);
            if (values[0] <= 0.0 || values[2] < 0.0 || values[2] >= 1.0 || values[3] <= 0.0 || values[4] <= 0.0)
                $fatal(1, "halver_model: %s: code %0d has a centre, shape or strength out of range", path, index);
            center[index] = values[0];
            offset[index] = values[1];
            shape[index] = values[2];
            strength_low[index] = values[3];
            strength_high[index] = values[4];
            swing[index] = values[5];
            bias_time[index] = values[6];
            build_time[index] = values[7];
            free_running[index] = values[8];
            seen = seen | (1 << index);
        end
        $fclose(handle);
        if (seen == 0) $fatal(1, "halver_model: %s: no code", path);
        loaded = seen;
    end

    // LOCKING RELATION
    // Tail current I(1 + n cos(2wt + p)) commuted by a hard-switched pair gives the tank a
    // fundamental with phase tan(psi) = (2n/3) sin p / (1 + (n/3) cos p), so the detuning that
    // a phase p holds is K sin(q) / (1 + m cos(q)), q = p - p0, with K set apart on each side.
    function automatic real detuning(int c, real q);
        real g;
        g = $sin(q) / (1.0 + shape[c] * $cos(q));
        return (g >= 0.0 ? strength_high[c] : strength_low[c]) * g;
    endfunction

    // The relation peaks at cos(q) = -m, at K / sqrt(1 - m^2).
    function automatic real half_window(int c, bit high);
        return (high ? strength_high[c] : strength_low[c]) / $sqrt(1.0 - shape[c] * shape[c]);
    endfunction

    function automatic real low_edge(int c);
        return DIVIDE * (center[c] - half_window(c, 0));
    endfunction

    function automatic real high_edge(int c);
        return DIVIDE * (center[c] + half_window(c, 1));
    endfunction

    function automatic real window_center(int c);
        return (low_edge(c) + high_edge(c)) / 2.0;
    endfunction

    function automatic bit in_window(int c, real f);
        return f >= low_edge(c) && f <= high_edge(c);
    endfunction

    // PULLING
    // dp/dt = -2 pi N (delta - K g(q)). Outside the window p slips once in
    // T = integral of dq / (2 pi N |delta - K g(q)|), and the tank runs 1/(N T) off f/N.
    function automatic real pulled(int c, real f);
        real delta;
        real period;
        real q;
        delta = f / DIVIDE - center[c];
        if (in_window(c, f)) return f / DIVIDE;
        period = 0.0;
        for (int step = 0; step < STEPS; step++) begin
            q = 2.0 * PI * (step + 0.5) / STEPS;
            period += (2.0 * PI / STEPS) / (2.0 * PI * DIVIDE * (delta > 0.0 ? delta - detuning(c, q)
                                                                           : detuning(c, q) - delta));
        end
        return f / DIVIDE - (delta > 0.0 ? 1.0 : -1.0) / (DIVIDE * period);
    endfunction

    // WAKE-UP
    // Bias start-up and oscillation build-up from the code's own run, then the phase pulled in at
    // N sqrt(wL^2 - dw^2) (Hong and Hajimiri, A General Theory of Injection Locking and Pulling
    // in Electrical Oscillators, Part II) from the worst start. Negative outside the window.
    function automatic real wake_time(int c, real f);
        real delta;
        real limit;
        real rate;
        delta = f / DIVIDE - center[c];
        if (!in_window(c, f)) return -1.0;
        limit = half_window(c, delta > 0.0);
        rate = DIVIDE * 2.0 * PI * $sqrt(limit * limit - delta * delta);
        if (rate <= 0.0) return -1.0;
        return bias_time[c] + build_time[c] + $ln(START_DEG / SETTLED_DEG) / rate;
    endfunction

    // The code whose window centre lies nearest the input, the lowest on a tie.
    function automatic int pick(real f);
        int best;
        real distance;
        real nearest;
        best = -1;
        nearest = 0.0;
        for (int c = 0; c < 16; c++) begin
            if (!loaded[c]) continue;
            distance = window_center(c) > f ? window_center(c) - f : f - window_center(c);
            if (best < 0 || distance < nearest) begin
                best = c;
                nearest = distance;
            end
        end
        return best;
    endfunction

    // OUTPUTS
    // The pulling integral runs only when an input or the parameter file changes.
    always @(pd, f_in, code, loaded) begin
        if (pd || f_in <= 0.0) begin
            locked = 1'b0;
            f_out = 0.0;
            swing_mv = 0.0;
        end else if (!loaded[{1'b0, code}]) begin
            $fatal(1, "halver_model: code %0d is not in the parameter file", code);
        end else begin
            locked = in_window(int'(code), f_in);
            f_out = pulled(int'(code), f_in);
            swing_mv = swing[int'(code)];
        end
    end

    // DIV_CLK
    // Held low in power-down. After pd falls the prescaler runs once the tank has built up, and
    // each half period follows the mean tank frequency of the moment.
    initial begin
        div_clk = 1'b0;
        forever begin
            wait (!pd);
            #((bias_time[code] + build_time[code]) * 1.0e12);
            while (!pd && f_out > 0.0) begin
                #(PRESCALE / (2.0 * f_out) * 1.0e12);
                div_clk = pd ? 1'b0 : ~div_clk;
            end
            div_clk = 1'b0;
            wait (pd);
        end
    end

endmodule
