`timescale 1ns/1ns

module decimator_reset_tb;

    localparam int PERIOD = 10000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic        q;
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

    logic [35:0] outputs;
    logic [35:0] unknown = '0;
    int          samples = 0;

    assign outputs = {sel_p, sel_n, dem, swap, dither, frst, bs, code, busy, done, chop};

    // bit by bit, because $isunknown returned 1 on known outputs in Icarus 13
    task automatic sample();
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    initial begin
        // every input unknown until reset is asserted; the falling edge comes from x
        rst_n = 1'bx;
        start = 1'bx;
        q = 1'bx;
        #100 rst_n = 1'b0;
        #100 sample();

        // clk running in reset, with start and q still unknown
        repeat (3) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 sample();
            #(PERIOD / 2 - 1) clk = 1'b0;
            #1 sample();
        end

        // known inputs, then release between rises
        start = 1'b0;
        q = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #1 sample();
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 sample();
            #(PERIOD / 2 - 1) clk = 1'b0;
            #1 sample();
        end

        $display("output_bits = %0d", $bits(outputs));
        $display("samples = %0d", samples);
        for (int i = 0; i < $bits(outputs); i++)
            if (unknown[i])
                $display("unknown: output bit %0d", i);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
