// Self-checking testbench of the test sequencer, with the real-number model of the divider as its converter.
`timescale 1ps / 1fs

module halver_test_tb;

    // STIMULUS
    real        f_in;
    logic       pd;
    logic       ref_clk;
    logic       rst_n;
    logic       test;
    logic [3:0] win;
    logic [3:0] code_in;

    // RESPONSE
    logic       div_clk;
    logic       model_locked;
    real        f_out;
    real        swing_mv;
    logic [3:0] code;
    logic       map_out;
    logic       map_valid;
    logic       any_lock;

    halver_model model (.f_in(f_in), .pd(pd), .code(code), .div_clk(div_clk), .locked(model_locked),
                        .f_out(f_out), .swing_mv(swing_mv));

    halver_test dut (.rst_n(rst_n), .ref_clk(ref_clk), .test(test), .win(win), .code_in(code_in),
                     .div_clk(div_clk), .code(code), .map_out(map_out), .map_valid(map_valid),
                     .any_lock(any_lock));

    int failures = 0;

    // REFERENCE CLOCK
    // The half period is written as the model writes its own at f_out = f_in / 2, so a locked
    // code's div_clk has exactly the reference period. The start is offset to keep the edges apart.
    initial begin
        ref_clk = 1'b0;
        wait (f_in > 0.0);
        #1234.567;
        forever #(16.0 / f_in * 1.0e12) ref_clk = ~ref_clk;
    end

    // CHECKS
    task automatic check(input bit ok, input string what);
        if (ok) $display("pass: %s", what);
        else begin
            failures++;
            $display("miss: %s", what);
        end
    endtask

    int window;                 // W of the scan, reference cycles
    real expected_count[16];    // W * 2 f_out / f_in, from the model's frequency during the code's window
    int expected[16];           // 1 locked, 0 unlocked, -1 undecided, -2 never reached
    logic [15:0] map;           // as shifted out, first bit in bit 0
    int map_length;
    int bursts;
    bit map_done;
    logic map_valid_last;

    // The count of div_clk edges in W reference cycles lies on one of the two integers around
    // W * 2 f_out / f_in, so a bit is decided only when both sides give the same answer.
    function automatic int decide(real count);
        real error;
        error = count - real'(window);
        if (error < 0.0) error = -error;
        if (error <= 1.0) return 1;
        if (error >= 2.0) return 0;
        return -1;
    endfunction

    // STEPS
    task automatic cycles(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    task automatic prepare(input real frequency);
        test = 1'b0;
        f_in = frequency;
        pd = 1'b0;
        cycles(64);
    endtask

    // One scan at the present f_in. pd rises as the scan reaches stop_code, and test falls as it
    // reaches drop_code (-1 for neither). After a full scan test stays high.
    task automatic scan(input string label, input int win_code, input int stop_code, input int drop_code);
        int limit;
        int current;
        int held;
        bit lock_seen;
        bit any_lock_ok;
        bit prior_locked;
        bit prior_undecided;

        win = 4'(win_code);
        window = 8 << win_code;
        for (int c = 0; c < 16; c++) begin
            expected[c] = -2;
            expected_count[c] = -1.0;
        end
        map = '0;
        map_length = 0;
        bursts = 0;
        map_done = 1'b0;
        map_valid_last = 1'b0;
        lock_seen = 1'b0;
        any_lock_ok = 1'b1;
        current = -1;
        held = 0;
        limit = 16 * (window + 64) + 256;

        @(negedge ref_clk);
        test = 1'b1;
        for (int cycle = 0; cycle < limit && !map_done; cycle++) begin
            @(negedge ref_clk);

            // code steps
            if (int'(code) != current) begin
                current = int'(code);
                held = 0;
                prior_locked = 1'b0;
                prior_undecided = 1'b0;
                for (int c = 0; c < current; c++) begin
                    if (expected[c] == 1) prior_locked = 1'b1;
                    if (expected[c] == -1) prior_undecided = 1'b1;
                end
                if ((prior_locked || !prior_undecided) && any_lock != prior_locked) begin
                    any_lock_ok = 1'b0;
                    $display("note: %s: any_lock %b on reaching code %0d", label, any_lock, current);
                end
                if (current == stop_code) pd = 1'b1;
                if (current == drop_code) begin
                    test = 1'b0;
                    check(any_lock_ok, $sformatf("%s: any_lock follows the bits up to code %0d", label, current));
                    return;
                end
            end else held++;

            if (held == 16) begin
                expected_count[current] = real'(window) * 2.0 * f_out / f_in;
                expected[current] = decide(expected_count[current]);
            end

            // any_lock holds once set
            if (any_lock) lock_seen = 1'b1;
            else if (lock_seen) any_lock_ok = 1'b0;

            // map
            if (map_valid) begin
                if (!map_valid_last) bursts++;
                if (map_length < 16) map[map_length] = map_out;
                map_length++;
            end else if (map_length > 0) map_done = 1'b1;
            map_valid_last = map_valid;
        end

        check(map_done, $sformatf("%s: map shifted out in at most %0d reference cycles", label, limit));
        check(map_length == 16 && bursts == 1,
              $sformatf("%s: map_valid high for %0d cycles in %0d bursts, 16 in one expected", label, map_length, bursts));
        check(any_lock_ok, $sformatf("%s: any_lock set with the first locked code and never cleared", label));
    endtask

    // Every decided bit against the model, with any_lock against the map. strict counts an
    // undecided code as a miss, because a window of 4096 or more should leave none.
    task automatic judge(input string label, input bit strict);
        bit locked_any;
        for (int c = 0; c < 16; c++) begin
            if (expected[c] == -2) check(1'b0, $sformatf("%s: code %0d never reached", label, c));
            else if (expected[c] == -1) begin
                if (strict) check(1'b0, $sformatf("%s: code %0d undecided at count %.2f", label, c, expected_count[c]));
                else $display("note: %s: code %0d not judged, count %.2f of %0d", label, c, expected_count[c], window);
            end else
                check(map[c] == expected[c][0],
                      $sformatf("%s: code %0d bit %b, model count %.2f of %0d", label, c, map[c], expected_count[c], window));
        end
        locked_any = |map;
        check(any_lock == locked_any, $sformatf("%s: any_lock %b with map %b (code 0 right)", label, any_lock, map));

        // held in DONE
        for (int cycle = 0; cycle < 64; cycle++) begin
            @(negedge ref_clk);
            if (any_lock != locked_any || map_valid) begin
                check(1'b0, $sformatf("%s: any_lock held and map_valid low after the map", label));
                return;
            end
        end
        check(1'b1, $sformatf("%s: any_lock held and map_valid low after the map", label));
    endtask

    // test low: idle outputs, and the code follows code_in
    task automatic idle(input string label);
        bit ok;
        ok = 1'b1;
        test = 1'b0;
        @(negedge ref_clk);
        for (int step = 0; step < 16; step++) begin
            code_in = 4'(step * 7 + 3);
            @(negedge ref_clk);
            if (map_valid !== 1'b0 || any_lock !== 1'b0 || map_out !== 1'b0 || code !== code_in) ok = 1'b0;
        end
        code_in = 4'd9;
        check(ok, $sformatf("%s: idle after test falls (map_valid, any_lock low, code from code_in)", label));
    endtask

    function automatic int count_set(input int values[16], input int value);
        int total;
        total = 0;
        for (int c = 0; c < 16; c++) if (values[c] == value) total++;
        return total;
    endfunction

    // f_in where the model pulls one code to a count of W + target (target may be negative),
    // by bisection outside the window on the side that gives the sign.
    function automatic real pulled_to(input int c, input int w, input real target);
        real near;
        real far;
        real middle;
        real ratio;
        ratio = 1.0 + target / real'(w);
        if (target > 0.0) begin
            near = model.low_edge(c);
            far = near * 0.85;
        end else begin
            near = model.high_edge(c);
            far = near * 1.15;
        end
        for (int step = 0; step < 60; step++) begin
            middle = (near + far) / 2.0;
            if ((2.0 * model.pulled(c, middle) / middle > ratio) == (target > 0.0)) far = middle;
            else near = middle;
        end
        return (near + far) / 2.0;
    endfunction

    // CASES
    localparam int PROBE = 7;           // code of the pulled and tolerance cases
    localparam int MAP_WIN = 9;         // W = 4096

    task automatic case_mission;
        bit ok;
        ok = 1'b1;
        prepare(4.5e9);
        for (int step = 0; step < 16; step++) begin
            code_in = 4'(step);
            @(negedge ref_clk);
            if (code !== code_in || map_valid !== 1'b0 || any_lock !== 1'b0) ok = 1'b0;
        end
        check(ok, "mission: code follows code_in with test low, map_valid and any_lock low");
    endtask

    task automatic case_band;
        prepare(model.window_center(5));
        scan("band", MAP_WIN, -1, -1);
        check(count_set(expected, 1) >= 2 && count_set(expected, 0) >= 2,
              $sformatf("band: f_in %.4e locks some codes and not others", f_in));
        judge("band", 1'b1);
        idle("band");
    endtask

    task automatic case_none;
        prepare(model.high_edge(0) * 1.05);
        scan("none", MAP_WIN, -1, -1);
        check(count_set(expected, 0) == 16, $sformatf("none: f_in %.4e locks no code in the model", f_in));
        judge("none", 1'b1);
        idle("none");
    endtask

    task automatic case_one;
        real upper;
        upper = model.high_edge(1);
        for (int c = 2; c < 16; c++) if (model.high_edge(c) > upper) upper = model.high_edge(c);
        prepare(model.high_edge(0) - 0.25 * (model.high_edge(0) - upper));
        scan("one", MAP_WIN, -1, -1);
        check(expected[0] == 1 && count_set(expected, 0) == 15,
              $sformatf("one: f_in %.4e locks code 0 alone in the model", f_in));
        judge("one", 1'b1);
        check(map == 16'h0001, $sformatf("one: map order, code 0 first (%b)", map));
        idle("one");
    endtask

    task automatic case_pulled;
        real frequency;
        frequency = model.high_edge(PROBE) * 1.003;
        prepare(frequency);
        check(!model.in_window(PROBE, frequency),
              $sformatf("pulled: f_in %.4e lies 0.3%% above code %0d's window", frequency, PROBE));
        scan("pulled_4096", MAP_WIN, -1, -1);
        check(expected[PROBE] == 0,
              $sformatf("pulled_4096: model count %.2f of %0d is outside the tolerance", expected_count[PROBE], window));
        judge("pulled_4096", 1'b1);
        idle("pulled_4096");

        prepare(frequency);
        scan("pulled_8", 0, -1, -1);
        check(expected[PROBE] != -1,
              $sformatf("pulled_8: code %0d decided by its model count %.2f", PROBE, expected_count[PROBE]));
        judge("pulled_8", 1'b0);
        idle("pulled_8");
    endtask

    // counts one and two past W each side, at W = 128, on three codes so that a count's landing
    // on the far integer at one of them cannot hide a slip of the compare
    task automatic case_tolerance;
        real targets[4] = '{2.02, 0.98, -0.98, -2.02};
        string names[4] = '{"plus_2", "plus_1", "minus_1", "minus_2"};
        int probes[3] = '{4, PROBE, 10};
        string label;
        for (int probe = 0; probe < 3; probe++)
            for (int index = 0; index < 4; index++) begin
                label = $sformatf("tolerance_code%0d_%s", probes[probe], names[index]);
                prepare(pulled_to(probes[probe], 128, targets[index]));
                scan(label, 4, -1, -1);
                check(expected[probes[probe]] == (targets[index] > -1.5 && targets[index] < 1.5 ? 1 : 0),
                      $sformatf("%s: code %0d model count %.3f of %0d", label, probes[probe],
                                expected_count[probes[probe]], window));
                judge(label, 1'b0);
                idle(label);
            end
    endtask

    task automatic case_stopped;
        int stop_code;
        prepare(model.window_center(5));
        stop_code = 6;
        scan("stopped", MAP_WIN, stop_code, -1);
        check(expected[stop_code - 1] == 1 && f_out == 0.0,
              $sformatf("stopped: code %0d locked before pd rises, div_clk then stopped", stop_code - 1));
        judge("stopped", 1'b1);
        idle("stopped");
    endtask

    task automatic case_test_fall;
        prepare(model.window_center(5));
        scan("test_fall", MAP_WIN, -1, 9);
        check(count_set(expected, 1) > 0, "test_fall: a code locked before test falls");
        idle("test_fall");
        scan("test_fall_rescan", MAP_WIN, -1, -1);
        judge("test_fall_rescan", 1'b1);
        idle("test_fall_rescan");
    endtask

    task automatic case_all;
        prepare(model.window_center(0));
        scan("all", MAP_WIN, -1, -1);
        check(count_set(expected, 1) == 16, $sformatf("all: f_in %.4e locks every code in the model", f_in));
        judge("all", 1'b1);
        idle("all");
    endtask

    // RUN
    initial begin
        string suite;
        if (!$value$plusargs("suite=%s", suite)) $fatal(1, "halver_test_tb: no +suite=typical|stuck");
        rst_n = 1'b0;
        test = 1'b0;
        pd = 1'b1;
        win = 4'd0;
        code_in = 4'd9;
        f_in = 0.0;
        #1;
        f_in = 4.5e9;
        cycles(8);
        rst_n = 1'b1;
        cycles(8);

        if (suite == "typical") begin
            case_mission;
            case_band;
            case_none;
            case_one;
            case_pulled;
            case_tolerance;
            case_stopped;
            case_test_fall;
        end else if (suite == "stuck") begin
            case_all;
        end else $fatal(1, "halver_test_tb: unknown suite %s", suite);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
