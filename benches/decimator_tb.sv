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
    localparam int CHOP_START = 384;

    // how each conversion is started (mode bits 3:0)
    localparam logic [3:0] AFTER_RESET = 4'd0;
    localparam logic [3:0] PULSE = 4'd1;
    localparam logic [3:0] HELD = 4'd2;
    localparam logic [3:0] TOGGLED = 4'd3;
    localparam logic [3:0] FOLLOWING = 4'd4;
    localparam logic [3:0] RESET_START = 4'd5;

    // short START pulses (mode bits 7:4, 1 to 12): width and delay after a clk rise, in ns
    localparam int WIDTHS [3] = '{100, 1000, 9000};
    localparam int DELAYS [4] = '{100, 2600, 5100, 9950};

    // START while busy (mode bits 11:8): a pulse early, START held over DONE, a pulse near the end
    // that is dropped, and one handed on at the DONE rise, which starts the next conversion at once
    localparam logic [3:0] BUSY_PULSE = 4'd1;
    localparam logic [3:0] BUSY_HELD = 4'd2;
    localparam logic [3:0] BUSY_LATE = 4'd3;
    localparam logic [3:0] BUSY_LAST = 4'd4;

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

    logic [11:0] modes [CONVERSIONS];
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
    logic [9:0] chop_count;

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
            chop_count = 10'(position + CHOP_START);
            check(chop === chop_count[9], "chop is not bit 9 of the conversion cycle counted from 384");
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
    logic [3:0]  kind;
    logic [3:0]  variant;
    logic [3:0]  during;
    bit          last_start = 1'b0;

    // one START pulse of width ns, delay ns after the next clk rise
    task automatic pulse_after_rise(input int delay, input int width);
        @(posedge clk);
        #(delay) start = 1'b1;
        fork
            begin
                #(width) start = 1'b0;
            end
        join_none
    endtask

    // one START pulse of width ns (held where width is 0), delay ns from now, while the bench runs on
    task automatic start_later(input int delay, input int width);
        fork
            begin
                #(delay) start = 1'b1;
                if (width > 0)
                    #(width) start = 1'b0;
            end
        join_none
    endtask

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
            kind = modes[k][3:0];
            variant = modes[k][7:4];
            during = modes[k][11:8];

            // start
            case (kind)
                AFTER_RESET: begin
                    check(k == 0, "only the first conversion follows reset");
                    check(busy === 1'b1, "not busy after reset");
                end
                PULSE: begin
                    idle(IDLE, previous);
                    if (variant == 4'd0) begin
                        @(negedge clk) start = 1'b1;
                        fork
                            begin
                                repeat (3) @(negedge clk);
                                start = 1'b0;
                            end
                        join_none
                    end else if (variant <= 4'd12) begin
                        pulse_after_rise(DELAYS[(variant - 1) % 4], WIDTHS[(variant - 1) / 4]);
                    end else
                        check(1'b0, "unknown pulse");
                end
                RESET_START: begin
                    // a pulse inside reset, then START rising in reset and held over the release
                    idle(IDLE, previous);
                    #(PERIOD / 3) rst_n = 1'b0;
                    #(PERIOD) start = 1'b1;
                    #100 start = 1'b0;
                    #(PERIOD) start = 1'b1;
                    @(posedge clk);
                    #(PERIOD / 4) rst_n = 1'b1;
                    previous = '0;
                    check(busy === 1'b1, "not busy after reset");
                    repeat (3) @(negedge clk);
                    start = 1'b0;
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
                    check(toggling || last_start, "no START before a following conversion");
                    // a pulse while the catch is cleared after DONE, which the running conversion drops
                    if (last_start)
                        fork
                            begin
                                #1000 start = 1'b1;
                                #100 start = 1'b0;
                            end
                        join_none
                end
                default: check(1'b0, "unknown start mode");
            endcase

            // busy rises at the third rise after START, through the synchroniser
            waited = 0;
            if (kind != AFTER_RESET && kind != RESET_START) begin
                while (busy !== 1'b1 && waited < 6) begin
                    rise();
                    waited++;
                    if (busy !== 1'b1) begin
                        check(done === 1'b0, "done while waiting for busy");
                        check(code === previous, "code moved while waiting for busy");
                    end
                end
                check(busy === 1'b1, "busy did not rise after START");
                if (kind == FOLLOWING && last_start)
                    check(waited == 0, $sformatf("busy rose %0d cycles after done", waited));
                else if (kind == FOLLOWING)
                    check(waited <= 3, $sformatf("busy rose %0d cycles after done", waited));
                else
                    check(waited == 3, $sformatf("busy rose %0d cycles after START", waited));
            end
            if (kind == FOLLOWING) begin
                @(negedge clk);
                toggling = 1'b0;
                start = 1'b0;
            end

            // conversion: CODE holds until DONE, every cycle busy, and a START meanwhile is dropped
            cycles = 0;
            if (kind == FOLLOWING && last_start) begin
                rise();
                cycles = 1;
                check(done === 1'b0, "done longer than a cycle");
            end
            while (done !== 1'b1 && cycles < LIMIT) begin
                rise();
                cycles++;
                if (during == BUSY_PULSE && cycles == 700)
                    start_later(2600, 100);
                if (during == BUSY_HELD && cycles == 1500)
                    start_later(2600, 0);
                if (during == BUSY_LAST && cycles == LENGTH - 3)
                    start_later(2600, 100);
                if (during == BUSY_LATE && cycles == LENGTH - 5)
                    start_later(9950, 1000);
                if (done !== 1'b1) begin
                    check(busy === 1'b1, "busy fell before done");
                    check(code === previous, "code moved before done");
                end
            end
            check(done === 1'b1, "no done");
            if (during == BUSY_LAST)
                check(busy === 1'b1, "the edge handed on at done did not start a conversion");
            else if (!toggling)
                check(busy === 1'b0, "busy with done");
            last_start = during == BUSY_LAST;
            if (kind != AFTER_RESET && kind != RESET_START)
                check(cycles == LENGTH, $sformatf("conversion took %0d cycles", cycles));
            check(episodes == k + 1, $sformatf("%0d filter resets for %0d conversions", episodes, k + 1));
            check(code === expected[k], "code differs from the model");
            $display("conversion %0d mode %0d code %0d expected %0d cycles %0d",
                     k, modes[k], code, expected[k], cycles);
            previous = code;

            // done lasts one cycle
            if (k + 1 == CONVERSIONS || modes[k + 1][3:0] != FOLLOWING) begin
                rise();
                check(done === 1'b0, "done longer than a cycle");
                check(code === previous, "code moved after done");
            end

            // a held START starts nothing more
            if (kind == HELD || during == BUSY_HELD) begin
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
