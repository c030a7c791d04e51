`timescale 1ns/1ns

module dt_ctrl_sequence_tb;
    localparam int CYCLES = 2048;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       restart = 1'b0;
    logic       q = 1'b0;
    logic       sel_p, sel_n, swap, dither, frst, bs, chop;
    logic [5:0] dem;
    string      dithers = "";
    string      chops = "";

    dt_ctrl dut (
        .clk(clk), .rst_n(rst_n), .restart(restart), .q(q),
        .sel_p(sel_p), .sel_n(sel_n), .dem(dem), .swap(swap),
        .dither(dither), .frst(frst), .bs(bs), .chop(chop)
    );

    always #5000 clk = ~clk;

    initial begin
        #12000 rst_n = 1'b1;

        // dither and chop levels of each cycle from the first one with frst low
        do begin
            @(posedge clk);
            #1;
        end while (frst !== 1'b0);
        repeat (CYCLES) begin
            dithers = {dithers, (dither === 1'b1) ? "1" : (dither === 1'b0) ? "0" : "x"};
            chops = {chops, (chop === 1'b1) ? "1" : (chop === 1'b0) ? "0" : "x"};
            q = ~q;
            @(posedge clk);
            #1;
        end
        $display("dither = %s", dithers);
        $display("chop = %s", chops);
        $finish;
    end
endmodule
