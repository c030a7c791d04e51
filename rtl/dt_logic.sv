`timescale 1ns/1ns

module dt_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        q,
    output logic        sel_p,
    output logic        sel_n,
    output logic [5:0]  dem,
    output logic        swap,
    output logic        dither,
    output logic        frst,
    output logic        bs,
    output logic [20:0] code,
    output logic        busy,
    output logic        done,
    output logic        chop
);

    logic restart;

    dt_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .restart(restart), .q(q),
        .sel_p(sel_p), .sel_n(sel_n), .dem(dem), .swap(swap),
        .dither(dither), .frst(frst), .bs(bs), .chop(chop)
    );

    dt_decim decim (
        .clk(clk), .rst_n(rst_n), .start(start), .bs(bs),
        .code(code), .busy(busy), .done(done), .restart(restart)
    );

endmodule
