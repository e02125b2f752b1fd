// Test sequencer with its ports packed into one input and one output vector, for ngspice's d_cosim.
module halver_test_cosim (
    input  logic [11:0] inputs,    // rst_n, ref_clk, test, win[3:0], code_in[3:0], div_clk
    output logic [6:0]  outputs    // code[3:0], map_out, map_valid, any_lock
);

    // vlnggen lists the Verilator model's ports in an order of its own, so each side is one
    // vector. d_cosim's first bit is the vector's top bit.
    halver_test sequencer (
        .rst_n    (inputs[11]),
        .ref_clk  (inputs[10]),
        .test     (inputs[9]),
        .win      (inputs[8:5]),
        .code_in  (inputs[4:1]),
        .div_clk  (inputs[0]),
        .code     (outputs[6:3]),
        .map_out  (outputs[2]),
        .map_valid(outputs[1]),
        .any_lock (outputs[0])
    );

endmodule
