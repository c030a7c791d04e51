`timescale 1ns/1ns

module decimator_tb #(
    parameter int CONVERSIONS = 1
);

    localparam int BITS = 2048;
    localparam int PERIOD = 10000;
    localparam int LENGTH = 2051;
    localparam int LIMIT = 2200;
    localparam int IDLE = 40;
    localparam int HOLD = 100;

    // how each conversion is started
    localparam logic [3:0] AFTER_RESET = 4'd0;
    localparam logic [3:0] PULSE = 4'd1;
    localparam logic [3:0] HELD = 4'd2;
    localparam logic [3:0] TOGGLED = 4'd3;
    localparam logic [3:0] FOLLOWING = 4'd4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        q = 1'b0;
    logic        sel_p;
    logic        sel_n;
    logic [5:0]  dem;
    logic        swap;
    logic        dither;
    logic        frst;
    logic        bs;
    logic [20:0] code;
    logic        busy;
    logic        done;
    logic        chop;

    dt_logic dut (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .sel_p(sel_p), .sel_n(sel_n), .dem(dem), .swap(swap), .dither(dither),
        .frst(frst), .bs(bs), .code(code), .busy(busy), .done(done), .chop(chop)
    );

    logic [3:0]  modes [CONVERSIONS];
    logic [20:0] expected [CONVERSIONS];
    logic        stream [CONVERSIONS * BITS];

    int failures = 0;
    int checks = 0;
    int current = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 40)
                $display("miss: conversion %0d: %s at %0t ns", current, what, $time);
        end
    endtask

    always #(PERIOD / 2) clk = ~clk;

    // latch model: the decision of conversion cycle n is on q shortly after that cycle's
    // clk fall; cycle 0 is the first one that starts with FRST low, as the sensor bench counts
    int       position = -1;
    int       episodes = 0;
    logic     frst_before = 1'b0;
    bit [31:0] filler = 32'h2545F491;

    always @(posedge clk) begin
        #1;
        if (frst === 1'b1 && frst_before !== 1'b1)
            episodes++;
        frst_before = frst;
        position = (frst === 1'b1) ? -1 : position + 1;
    end

    always @(negedge clk) begin
        #30;
        filler = filler ^ (filler << 13);
        filler = filler ^ (filler >> 17);
        filler = filler ^ (filler << 5);
        // the chopper crosses the comparator's inputs while chop is high, so q is the bit inverted
        if (position >= 0 && position < BITS && episodes >= 1 && episodes <= CONVERSIONS) begin
            check(chop === position[9], "chop is not bit 9 of the conversion cycle");
            q = stream[(episodes - 1) * BITS + position] ^ chop;
        end else
            q = filler[0];
    end

    // START toggled at every clk fall, so an edge reaches the synchroniser every other cycle
    bit toggling = 1'b0;
    always @(negedge clk)
        if (toggling)
            start <= ~start;

    task automatic rise();
        @(posedge clk);
        #1;
    endtask

    // idle cycles: CODE holds, nothing starts
    task automatic idle(input int cycles, input logic [20:0] held);
        repeat (cycles) begin
            rise();
            check(busy === 1'b0, "busy while idle");
            check(done === 1'b0, "done while idle");
            check(code === held, "code moved while idle");
        end
    endtask

    int          cycles;
    int          waited;
    logic [20:0] previous;

    initial begin
        $readmemh("modes.mem", modes);
        $readmemh("expected.mem", expected);
        $readmemb("stream.mem", stream);

        // reset released between rises
        #1000 rst_n = 1'b0;
        #(3 * PERIOD + PERIOD / 4 - 1000) rst_n = 1'b1;
        previous = code;

        for (int k = 0; k < CONVERSIONS; k++) begin
            current = k;

            // start
            case (modes[k])
                AFTER_RESET: begin
                    check(k == 0, "only the first conversion follows reset");
                    check(busy === 1'b1, "not busy after reset");
                end
                PULSE: begin
                    idle(IDLE, previous);
                    @(negedge clk) start = 1'b1;
                    fork
                        begin
                            repeat (3) @(negedge clk);
                            start = 1'b0;
                        end
                    join_none
                end
                HELD: begin
                    idle(IDLE, previous);
                    @(negedge clk) start = 1'b1;
                end
                TOGGLED: begin
                    idle(IDLE, previous);
                    @(negedge clk) toggling = 1'b1;
                end
                FOLLOWING: begin
                    check(toggling, "no toggled START before a following conversion");
                end
                default: check(1'b0, "unknown start mode");
            endcase

            // busy rises at the third rise after START, through the synchroniser
            waited = 0;
            if (modes[k] != AFTER_RESET) begin
                while (busy !== 1'b1 && waited < 6) begin
                    rise();
                    waited++;
                    if (busy !== 1'b1) begin
                        check(done === 1'b0, "done while waiting for busy");
                        check(code === previous, "code moved while waiting for busy");
                    end
                end
                check(busy === 1'b1, "busy did not rise after START");
                if (modes[k] == FOLLOWING)
                    check(waited >= 1 && waited <= 3, $sformatf("busy rose %0d cycles after done", waited));
                else
                    check(waited == 3, $sformatf("busy rose %0d cycles after START", waited));
            end
            if (modes[k] == FOLLOWING) begin
                @(negedge clk);
                toggling = 1'b0;
                start = 1'b0;
            end

            // conversion: CODE holds until DONE, every cycle busy
            cycles = 0;
            while (done !== 1'b1 && cycles < LIMIT) begin
                rise();
                cycles++;
                if (done !== 1'b1) begin
                    check(busy === 1'b1, "busy fell before done");
                    check(code === previous, "code moved before done");
                end
            end
            check(done === 1'b1, "no done");
            check(busy === 1'b0, "busy with done");
            if (modes[k] != AFTER_RESET)
                check(cycles == LENGTH, $sformatf("conversion took %0d cycles", cycles));
            check(episodes == k + 1, $sformatf("%0d filter resets for %0d conversions", episodes, k + 1));
            check(code === expected[k], "code differs from the model");
            $display("conversion %0d mode %0d code %0d expected %0d cycles %0d",
                     k, modes[k], code, expected[k], cycles);
            previous = code;

            // done lasts one cycle
            if (k + 1 == CONVERSIONS || modes[k + 1] != FOLLOWING) begin
                rise();
                check(done === 1'b0, "done longer than a cycle");
                check(code === previous, "code moved after done");
            end

            // a held START starts nothing more
            if (modes[k] == HELD) begin
                idle(HOLD, previous);
                @(negedge clk) start = 1'b0;
            end
        end

        if (toggling) begin
            toggling = 1'b0;
            start = 1'b0;
        end
        idle(IDLE, previous);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
