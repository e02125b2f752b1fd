// Runs the test sequencer around the model for one scan at +f_in and +win, and prints the map it shifts out.
`timescale 1ps / 1fs

module halver_scan;

    real f_in;
    logic rst_n = 1'b0;
    logic ref_clk = 1'b0;
    logic test = 1'b0;
    logic [3:0] win;
    logic [3:0] code;
    logic div_clk, locked, map_out, map_valid, any_lock;
    real f_out, swing_mv;

    halver_model model (.f_in(f_in), .pd(1'b0), .code(code), .div_clk(div_clk), .locked(locked),
                        .f_out(f_out), .swing_mv(swing_mv));

    halver_test logic_under_test (.rst_n(rst_n), .ref_clk(ref_clk), .test(test), .win(win),
                                  .code_in(4'd0), .div_clk(div_clk), .code(code), .map_out(map_out),
                                  .map_valid(map_valid), .any_lock(any_lock));

    // REFERENCE, exactly f_in / 32
    always #(16.0 / f_in * 1.0e12) ref_clk = ~ref_clk;

    initial begin
        int window;
        logic [15:0] map;
        int bits;
        if (!$value$plusargs("f_in=%f", f_in)) $fatal(1, "halver_scan: no +f_in");
        if (!$value$plusargs("win=%d", window)) $fatal(1, "halver_scan: no +win");
        win = 4'(window);

        // RESET, then the model wakes and the tester raises TEST
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        test = 1'b1;

        // MAP, one bit a reference cycle while map_valid is high
        bits = 0;
        map = '0;
        while (bits < 16) begin
            @(posedge ref_clk);
            #1;
            if (map_valid) begin
                map[bits] = map_out;
                bits++;
            end
        end
        @(posedge ref_clk);
        #1;
        if (map_valid) $fatal(1, "halver_scan: map_valid stayed high past 16 bits");
        $display("map %.6e %b %0d", f_in, map, any_lock);
        $finish;
    end

endmodule
