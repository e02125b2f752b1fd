// Test sequencer that steps the bank codes, counts converter edges against the tester's reference and shifts out a lock map.
module halver_test (
    input  logic       rst_n,
    input  logic       ref_clk,    // tester reference, f_in/32
    input  logic       test,
    input  logic [3:0] win,        // window W = 8 * 2^win reference cycles
    input  logic [3:0] code_in,
    input  logic       div_clk,    // converter output, f_in/32 when locked
    output logic [3:0] code,
    output logic       map_out,
    output logic       map_valid,
    output logic       any_lock
);

    localparam int SETTLE = 32;    // reference cycles after each code change
    localparam int CLEAR = 4;      // of them with the counter held clear
    localparam int DRAIN = 4;      // reference cycles after the enable falls, before the read
    localparam int COUNT_BITS = 20;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DRAINING, SHIFTING, DONE} state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    assign reset_n = reset_sync[1];

    // REFERENCE DOMAIN
    state_t                  state;
    logic [3:0]              scan_code;
    logic [COUNT_BITS-1:0]   timer;
    logic [15:0]             map;
    logic                    clear;        // holds the div_clk counter at zero
    logic                    enable;       // counting window, before its synchroniser
    logic [COUNT_BITS-1:0]   count;        // div_clk domain, read only while quiet
    logic [COUNT_BITS-1:0]   window;
    logic                    locked;

    assign window = COUNT_BITS'(8) << win;
    assign locked = (count + 1'b1 >= window) && (count <= window + 1'b1);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            scan_code <= '0;
            timer     <= '0;
            map       <= '0;
            clear     <= 1'b1;
            enable    <= 1'b0;
            map_valid <= 1'b0;
            any_lock  <= 1'b0;
        end else if (!test) begin
            state     <= IDLE;
            scan_code <= '0;
            timer     <= '0;
            clear     <= 1'b1;
            enable    <= 1'b0;
            map_valid <= 1'b0;
            any_lock  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLING;
                    scan_code <= '0;
                    timer <= '0;
                    clear <= 1'b1;
                end
                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == COUNT_BITS'(CLEAR - 1)) clear <= 1'b0;
                    if (timer == COUNT_BITS'(SETTLE - 1)) begin
                        state <= COUNTING;
                        timer <= '0;
                        enable <= 1'b1;
                    end
                end
                COUNTING: begin
                    timer <= timer + 1'b1;
                    if (timer == window - 1'b1) begin
                        state <= DRAINING;
                        timer <= '0;
                        enable <= 1'b0;
                    end
                end
                DRAINING: begin
                    timer <= timer + 1'b1;
                    if (timer == COUNT_BITS'(DRAIN - 1)) begin
                        map <= {locked, map[15:1]};
                        any_lock <= any_lock | locked;
                        clear <= 1'b1;
                        timer <= '0;
                        if (scan_code == 4'd15) begin
                            state <= SHIFTING;
                            map_valid <= 1'b1;
                        end else begin
                            state <= SETTLING;
                            scan_code <= scan_code + 1'b1;
                        end
                    end
                end
                SHIFTING: begin
                    timer <= timer + 1'b1;
                    map <= map >> 1;
                    if (timer == COUNT_BITS'(15)) begin
                        state <= DONE;
                        map_valid <= 1'b0;
                    end
                end
                default: ;
            endcase
        end
    end

    assign map_out = map_valid & map[0];
    assign code = test ? scan_code : code_in;

    // DIV_CLK DOMAIN
    // The counter and its enable synchroniser are cleared asynchronously from the reference
    // side, so a stopped div_clk reads zero rather than the last code's count. clear is one
    // register, set by reset, so the asynchronous reset cannot glitch.
    logic       counter_reset_n;
    logic [1:0] enable_sync;

    assign counter_reset_n = ~clear;

    always_ff @(posedge div_clk or negedge counter_reset_n)
        if (!counter_reset_n) enable_sync <= '0;
        else                  enable_sync <= {enable_sync[0], enable};

    always_ff @(posedge div_clk or negedge counter_reset_n)
        if (!counter_reset_n)                          count <= '0;
        else if (enable_sync[1] && count != '1)        count <= count + 1'b1;

endmodule
