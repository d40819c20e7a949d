// Self-checking testbench of the power-down sequencer
`timescale 1ns/1ps

module sequencer_tb;

    localparam integer TAIL_WAIT = 4;
    localparam integer TOP = TAIL_WAIT + 2;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg por_n = 1'b0;
    reg req = 1'b0;
    wire en_ref, en_base, en_tail;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .por_n(por_n),
        .req(req),
        .en_ref(en_ref),
        .en_base(en_base),
        .en_tail(en_tail)
    );

    real period = 20.0;
    reg [8*16-1:0] test = "all";
    integer seed = 1;
    integer errors = 0;
    reg checking = 1'b0;
    reg clock_run = 1'b1;

    // clock
    // A stopped clock keeps the level it had, so the tests can stop it high or low.
    initial begin
        if (!$value$plusargs("period_ns=%f", period))
            period = 20.0;
        forever begin
            #(period / 2.0);
            if (clock_run)
                clk = ~clk;
        end
    end

    // watchdog
    initial begin
        #(period * 50000.0);
        $display("BENCH FAIL watchdog at %0.1f ns", $realtime);
        $finish;
    end

    // reference model
    // It counts steps from the release of reset and the request as sampled at
    // each edge, without the thermometer code of the RTL.
    integer released = 0;
    integer step = 0;
    reg [1:0] seen = 2'b00;

    always @(posedge clk or negedge rst_n or negedge por_n) begin
        if (!rst_n || !por_n) begin
            released = 0;
            seen = 2'b00;
            step = 0;
        end else if (released < 2) begin
            released = released + 1;
        end else begin
            if (seen[1] && step < TOP)
                step = step + 1;
            else if (!seen[1] && step > 0)
                step = step - 1;
            seen = {seen[0], req};
        end
    end

    function [2:0] expected(input integer at);
        expected = {at == TOP, at >= 2, at >= 1};
    endfunction

    wire [2:0] enables = {en_tail, en_base, en_ref};

    task fail(input [8*64-1:0] what);
        begin
            errors = errors + 1;
            if (errors <= 20)
                $display("error at %0.1f ns: %0s, enables %b, model step %0d", $realtime, what, enables, step);
        end
    endtask

    // checks at every falling edge
    // The enables must equal the model's and take one step of the order at a time.
    reg [2:0] last = 3'b000;
    reg reset_seen = 1'b0;

    always @(negedge clk) begin
        if (checking) begin
            if (enables !== expected(step))
                fail("enables differ from the model");
            if (enables != 3'b000 && enables != 3'b001 && enables != 3'b011 && enables != 3'b111)
                fail("enables out of order");
            if (!reset_seen && ((enables ^ last) & ((enables ^ last) - 3'b001)) != 3'b000)
                fail("more than one enable changed on one edge");
        end
        last = enables;
        reset_seen = 1'b0;
    end

    always @(negedge rst_n or negedge por_n)
        reset_seen = 1'b1;

    // stimulus helpers
    task after_edge;
        begin
            @(posedge clk);
            #1;
        end
    endtask

    task edges(input integer count);
        integer i;
        begin
            for (i = 0; i < count; i = i + 1)
                after_edge;
        end
    endtask

    // request dropped, code back at step 0 and held there for two edges
    task rest_off;
        begin
            req = 1'b0;
            wait_step(0);
            edges(2);
        end
    endtask

    task wait_step(input integer target);
        integer i;
        begin
            i = 0;
            while (step != target && i < 40) begin
                after_edge;
                i = i + 1;
            end
            if (step != target)
                fail("model never reached the step");
        end
    endtask

    task start;
        begin
            rst_n = 1'b0;
            por_n = 1'b0;
            req = 1'b0;
            edges(3);
            checking = 1'b1;
            rst_n = 1'b1;
            por_n = 1'b1;
            edges(4);
            if (enables !== 3'b000)
                fail("enables high after reset");
        end
    endtask

    // bring the model to a step, on the way up or the way down
    task reach(input integer target, input rising);
        begin
            req = 1'b0;
            wait_step(0);
            if (rising) begin
                req = 1'b1;
                if (target > 0)
                    wait_step(target);
            end else begin
                req = 1'b1;
                wait_step(TOP);
                req = 1'b0;
                if (target < TOP)
                    wait_step(target);
            end
        end
    endtask

    // edge counts
    task count_up;
        integer i, at_ref, at_base, at_tail;
        realtime asked;
        begin
            at_ref = 0;
            at_base = 0;
            at_tail = 0;
            rest_off;
            req = 1'b1;
            asked = $realtime;
            for (i = 1; i <= 12; i = i + 1) begin
                @(posedge clk);
                #0.5;
                if (en_ref && at_ref == 0) at_ref = i;
                if (en_base && at_base == 0) at_base = i;
                if (en_tail && at_tail == 0) begin
                    at_tail = i;
                    $display("en_tail rose %0d edges and %0.1f ns after the request", i, $realtime - 0.5 - asked);
                end
            end
            if (at_ref != 3) fail("en_ref not on the third edge after the request");
            if (at_base != 4) fail("en_base not on the fourth edge");
            if (at_tail != TAIL_WAIT + 4) fail("en_tail not N + 4 edges after the request");
        end
    endtask

    task count_down;
        integer i, at_ref, at_base, at_tail;
        begin
            at_ref = 0;
            at_base = 0;
            at_tail = 0;
            req = 1'b1;
            wait_step(TOP);
            edges(2);
            req = 1'b0;
            for (i = 1; i <= 12; i = i + 1) begin
                @(posedge clk);
                #0.5;
                if (!en_ref && at_ref == 0) at_ref = i;
                if (!en_base && at_base == 0) at_base = i;
                if (!en_tail && at_tail == 0) at_tail = i;
            end
            if (at_tail != 3) fail("en_tail not first, on the third edge after the request fell");
            if (at_base != TAIL_WAIT + 3) fail("en_base not N edges after en_tail");
            if (at_ref != TAIL_WAIT + 4) fail("en_ref not one edge after en_base");
        end
    endtask

    // request turned round at every step
    task toggles;
        integer k, i, top_seen;
        begin
            for (k = 1; k < TOP; k = k + 1) begin
                reach(k, 1'b1);
                req = 1'b0;
                top_seen = step;
                for (i = 0; i < 20 && step != 0; i = i + 1) begin
                    after_edge;
                    if (step > top_seen) top_seen = step;
                end
                if (top_seen != (k + 2 > TOP ? TOP : k + 2))
                    fail("power-up turned at the wrong step");
                if (enables !== 3'b000)
                    fail("enables high after a request fell during power-up");
            end
            for (k = TOP - 1; k >= 0; k = k - 1) begin
                reach(k, 1'b0);
                req = 1'b1;
                wait_step(TOP);
                if (enables !== 3'b111)
                    fail("enables not all high after a request rose during power-down");
            end

            // one-edge pulses, sampled and missed
            rest_off;
            req = 1'b1;
            after_edge;
            req = 1'b0;
            edges(2);
            if (enables !== 3'b001) fail("one-edge request did not reach en_ref");
            wait_step(0);
            @(negedge clk);
            req = 1'b1;
            #(period / 4.0);
            req = 1'b0;
            edges(6);
            if (enables !== 3'b000) fail("a request between edges raised an enable");
        end
    endtask

    // each reset in every step
    task hit(input which, input integer hold);
        begin
            if (which) por_n = 1'b0;
            else rst_n = 1'b0;
            #0.5;
            if (enables !== 3'b000)
                fail("enables not low at once on reset");
            if (step != 0)
                fail("model not reset");
            edges(hold);
            if (enables !== 3'b000)
                fail("enables high while reset is held");
            rst_n = 1'b1;
            por_n = 1'b1;
        end
    endtask

    task resets;
        integer k, way, which, i, rose;
        begin
            for (which = 0; which < 2; which = which + 1)
                for (way = 0; way < 2; way = way + 1)
                    for (k = 0; k <= TOP; k = k + 1) begin
                        reach(k, way == 0);
                        if (k % 2)
                            @(negedge clk);
                        #(period / 4.0);
                        req = 1'b1;
                        hit(which[0], 3);

                        // released just after an edge with the request high
                        rose = 0;
                        for (i = 1; i <= 8; i = i + 1) begin
                            @(posedge clk);
                            #0.5;
                            if (en_ref && rose == 0) rose = i;
                        end
                        if (rose != 5)
                            fail("en_ref not five edges after the release");
                    end

            // both resets overlapping
            reach(TOP, 1'b1);
            #(period / 4.0);
            rst_n = 1'b0;
            #(period);
            por_n = 1'b0;
            #(period);
            rst_n = 1'b1;
            edges(4);
            if (enables !== 3'b000) fail("enables high while por_n alone is held");
            por_n = 1'b1;
            req = 1'b0;
            edges(4);
            if (enables !== 3'b000) fail("enables high after release with no request");
        end
    endtask

    // stopped clock
    task stop_clock(input integer periods);
        begin
            clock_run = 1'b0;
            #(period * periods);
        end
    endtask

    task clock_stops;
        integer k;
        begin
            for (k = 1; k <= TOP; k = k + 1) begin
                reach(k, 1'b1);
                if (k % 2)
                    @(negedge clk);
                #(period / 4.0);
                stop_clock(10);
                req = 1'b0;
                #(period * 3.0);
                req = 1'b1;
                #(period * 3.0);
                if (enables !== expected(k))
                    fail("enables moved with the clock stopped");
                if (k % 2) por_n = 1'b0;
                else rst_n = 1'b0;
                #0.5;
                if (enables !== 3'b000)
                    fail("enables not low on reset with the clock stopped");
                #(period * 2.0);
                rst_n = 1'b1;
                por_n = 1'b1;
                #(period * 2.0);
                if (enables !== 3'b000)
                    fail("enables high after release with the clock stopped");
                clock_run = 1'b1;
                wait_step(TOP);
            end

            // stopped during power-down, then resumed
            reach(3, 1'b0);
            stop_clock(20);
            clock_run = 1'b1;
            wait_step(0);
        end
    endtask

    // random requests and resets
    reg [31:0] noise = 32'h1;

    task draw;
        begin
            noise = noise ^ (noise << 13);
            noise = noise ^ (noise >> 17);
            noise = noise ^ (noise << 5);
        end
    endtask

    task random_run(input integer cycles);
        integer i;
        begin
            noise = 32'h9e3779b9 ^ seed;
            for (i = 0; i < cycles; i = i + 1) begin
                draw;
                if (noise[3:0] == 4'd0)
                    req = ~req;
                else if (noise[7:4] < 4'd3)
                    req = noise[8];
                if (noise[19:12] == 8'd0) begin
                    #(period / 4.0);
                    hit(noise[20], 1 + noise[22:21]);
                end
                after_edge;
            end
        end
    endtask

    // runs
    initial begin
        if ($value$plusargs("test=%s", test)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        start;
        if (test == "order" || test == "all") begin
            count_up;
            count_down;
        end
        if (test == "toggle" || test == "all")
            toggles;
        if (test == "reset" || test == "all")
            resets;
        if (test == "clock" || test == "all")
            clock_stops;
        if (test == "random" || test == "all")
            random_run(4000);
        if (test == "idle") begin
            edges(2000);
            if (enables !== 3'b000)
                fail("enables high with no request");
        end
        rest_off;
        if (errors == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL with %0d errors", errors);
        $finish;
    end

endmodule
