// Power-down sequencer of one pixel, on VDD12 and the array clock.
//
// The request passes two synchroniser flip-flops and then moves a six-bit
// thermometer code one step on each clock edge, up while it is high and down
// while it is low. en_ref and en_base are its first two bits and en_tail its
// last, so the enables rise in order with four edges before the tail, fall in
// the reverse order, and a request that turns round walks back through every
// step. Either reset clears every flip-flop without a clock and is released
// through its own two-stage synchroniser, and the code's flip-flops are
// clock-gated while it rests at zero with no request.
module sequencer (
    input  wire clk,
    input  wire rst_n,
    input  wire por_n,
    input  wire req,
    output wire en_ref,
    output wire en_base,
    output wire en_tail
);

    localparam integer TAIL_WAIT = 4;
    localparam integer STEPS = TAIL_WAIT + 2;

    // reset release
    wire reset_n = rst_n & por_n;
    reg [1:0] release_sync;

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    wire run_n = release_sync[1];

    // request synchroniser
    reg [1:0] req_sync;

    always @(posedge clk or negedge run_n)
        if (!run_n)
            req_sync <= 2'b00;
        else
            req_sync <= {req_sync[0], req};

    wire request = req_sync[1];

    // clock gate
    reg [STEPS-1:0] level;
    wire level_clk;

    sg13g2_lgcp_1 level_gate (
        .CLK(clk),
        .GATE(request | level[0]),
        .GCLK(level_clk)
    );

    // thermometer code
    always @(posedge level_clk or negedge run_n)
        if (!run_n)
            level <= {STEPS{1'b0}};
        else if (request)
            level <= {level[STEPS-2:0], 1'b1};
        else
            level <= {1'b0, level[STEPS-1:1]};

    assign en_ref = level[0];
    assign en_base = level[1];
    assign en_tail = level[STEPS-1];

endmodule
