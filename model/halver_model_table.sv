// Prints the model's window for every code, and its pick, pulled frequency and wake-up for each +f_inN given.
`timescale 1ps / 1fs

module halver_model_table;

    real f_in;
    logic div_clk, locked;
    real f_out, swing_mv;

    halver_model model (.f_in(f_in), .pd(1'b1), .code(4'd0), .div_clk(div_clk), .locked(locked),
                        .f_out(f_out), .swing_mv(swing_mv));

    initial begin
        real f;
        int c;
        string name;
        f_in = 0.0;
        #1;
        for (int code = 0; code < 16; code++)
            if (model.loaded[code]) $display("window %0d %.6e %.6e %.6e %.1f %.4e", code, model.low_edge(code),
                     model.high_edge(code), model.window_center(code), model.swing[code],
                     model.free_running[code]);
        for (int index = 0; index < 64; index++) begin
            name = $sformatf("f_in%0d=%%f", index);
            if (!$value$plusargs(name, f)) break;
            c = model.pick(f);
            $display("pick %.6e %0d %.6e %.4e", f, c, model.pulled(c, f), model.wake_time(c, f));
            for (int code = 0; code < 16; code++)
                if (model.loaded[code]) $display("pulled %.6e %0d %0d %.6e", f, code, model.in_window(code, f), model.pulled(code, f));
        end
        $finish;
    end

endmodule
