`timescale 1ns/1ns
// The 1 ns precision is on purpose. d_cosim's Icarus shim reports an error when ngspice rejects
// a step by more than one tick after the logic has advanced, and such steps are about 50 ps.

module dt_ctrl #(
    parameter logic [15:0] LFSR_SEED = 16'hACE1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       q,
    output logic       sel_p,
    output logic       sel_n,
    output logic [5:0] dem,
    output logic       swap,
    output logic       dither,
    output logic       frst,
    output logic       bs,
    output logic       chop
);

    localparam logic [9:0] CHOP_START = 10'd384;

    logic        first;
    logic [9:0]  cycle;
    logic        bit_now;
    logic [15:0] lfsr;
    logic        frst_next;
    logic [15:0] lfsr_next;
    logic        decode_chop;
    logic        decode_run;

    // x^16 + x^14 + x^13 + x^11 + 1, period 65535
    assign lfsr_next = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

    // the cycle after reset, or after the decimator's restart pulse
    assign frst_next = first | restart;

    // The chopper crosses the comparator's inputs while chop is high, so q is the bit inverted
    // then. chop is bit 9 of a cycle count loaded with 384 at frst, so a conversion turns at
    // cycles 128, 640, 1152 and 1664: the triangular weights of the five blocks cancel, and
    // every 256-cycle run crosses a turn.
    assign bit_now = q ^ chop;
    assign chop = cycle[9];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first   <= 1'b1;
            frst    <= 1'b1;
            bs      <= 1'b0;
            cycle   <= CHOP_START;
            dem     <= 6'b000001;
            swap    <= 1'b0;
            lfsr    <= LFSR_SEED;
            dither  <= 1'b0;
        end else begin
            first   <= 1'b0;
            frst    <= frst_next;
            bs      <= bit_now;
            cycle   <= (frst_next | frst) ? CHOP_START : cycle + 10'd1;

            if (frst_next) begin
                dem    <= 6'b000001;
                swap   <= 1'b0;
                lfsr   <= LFSR_SEED;
                dither <= 1'b0;
            end else if (frst) begin
                dither <= lfsr[15];
            end else begin
                lfsr   <= lfsr_next;
                dither <= lfsr_next[15];
                if (!bit_now) begin
                    dem <= {dem[4:0], dem[5]};
                    if (dem[5])
                        swap <= ~swap;
                end
            end
        end
    end

    // select decoding
    // chop and frst move at the clk rise while PB can still be high, so the select lines take
    // copies made at the fall, when Q changes as well. Both lines stay low while the filter is held.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decode_chop <= 1'b0;
            decode_run  <= 1'b0;
        end else begin
            decode_chop <= chop;
            decode_run  <= ~frst;
        end
    end

    assign sel_p = ~(q ^ decode_chop) & decode_run;
    assign sel_n = (q ^ decode_chop) & decode_run;

endmodule
