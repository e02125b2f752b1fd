// Reset test of the test sequencer: no output may be X or Z once rst_n has been asserted.
`timescale 1ns / 1ps

module halver_test_reset_tb;

    localparam int RUNS = 4;           // bit 0: div_clk running, bit 1: test high
    localparam int WATCH = 1024;       // reference cycles watched after the release, longer than a W = 8 scan

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n;

    always #3.5 ref_clk = ~ref_clk;
    always #3.3 div_clk = ~div_clk;

    wire [4*RUNS-1:0] code;
    wire [RUNS-1:0]   map_out;
    wire [RUNS-1:0]   map_valid;
    wire [RUNS-1:0]   any_lock;

    genvar g;
    for (g = 0; g < RUNS; g++) begin : runs
        halver_test dut (.rst_n(rst_n), .ref_clk(ref_clk), .test(g >= 2 ? 1'b1 : 1'b0), .win(4'd0),
                         .code_in(4'd10), .div_clk(g % 2 == 1 ? div_clk : 1'b0), .code(code[4*g +: 4]),
                         .map_out(map_out[g]), .map_valid(map_valid[g]), .any_lock(any_lock[g]));
    end

    // one mark for each output of each run that is ever unknown
    bit unknown[RUNS][4];

    task automatic sample(input string phase);
        for (int run = 0; run < RUNS; run++) begin
            if (^code[4*run +: 4] === 1'bx && !unknown[run][0]) begin
                unknown[run][0] = 1'b1;
                $display("unknown: code %b, run %0d, %s", code[4*run +: 4], run, phase);
            end
            if (^map_out[run] === 1'bx && !unknown[run][1]) begin
                unknown[run][1] = 1'b1;
                $display("unknown: map_out %b, run %0d, %s", map_out[run], run, phase);
            end
            if (^map_valid[run] === 1'bx && !unknown[run][2]) begin
                unknown[run][2] = 1'b1;
                $display("unknown: map_valid %b, run %0d, %s", map_valid[run], run, phase);
            end
            if (^any_lock[run] === 1'bx && !unknown[run][3]) begin
                unknown[run][3] = 1'b1;
                $display("unknown: any_lock %b, run %0d, %s", any_lock[run], run, phase);
            end
        end
    endtask

    // rst_n low for a few reference cycles while the clocks run, then released off the clock edge
    task automatic pulse(input string label);
        rst_n = 1'b0;
        #0.1;
        sample({label, ", just after rst_n falls"});
        repeat (4) @(negedge ref_clk) sample({label, ", rst_n low"});
        #1.7;
        rst_n = 1'b1;
    endtask

    task automatic watch(input string label, input int count);
        for (int cycle = 0; cycle < count; cycle++) begin
            @(negedge ref_clk);
            sample({label, ", after release"});
        end
    endtask

    initial begin
        int total;
        int finished;

        // power-up: every register unknown, rst_n asserted before the first clock edge
        rst_n = 1'bx;
        #1;
        pulse("power-up");
        watch("power-up", 300);

        // again in the middle of the test-high runs' scans
        pulse("mid-scan");
        watch("mid-scan", WATCH);

        // the scans with test high must have ended, or the watch was too short to see them
        finished = 0;
        for (int run = 2; run < RUNS; run++) if (map_valid[run] === 1'b0 && code[4*run +: 4] === 4'd15) finished++;
        if (finished != 2) $fatal(1, "halver_test_reset_tb: the test-high runs did not reach code 15");

        total = 0;
        for (int run = 0; run < RUNS; run++)
            for (int output_index = 0; output_index < 4; output_index++) total += unknown[run][output_index];
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
