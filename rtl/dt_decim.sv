`timescale 1ns/1ns

module dt_decim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        bs,
    output logic [20:0] code,
    output logic        busy,
    output logic        done,
    output logic        restart
);

    // BS carries the decision of the first conversion cycle at the third rise after the
    // restart pulse, so it is read from the fourth rise on.
    localparam logic [1:0] LEAD = 2'd3;
    localparam logic [10:0] LAST = 11'd2047;
    localparam logic [10:0] PEAK = 11'd1023;

    logic [1:0]  start_sync;
    logic        start_seen;
    logic        start_edge;
    logic [1:0]  lead;
    logic [10:0] index;
    logic [10:0] weight;
    logic [20:0] sum;

    assign start_edge = start_sync[1] & ~start_seen;

    // start synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            start_seen <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_seen <= start_sync[1];
        end
    end

    // The reset acts as a restart of its own: dt_ctrl holds FRST through the first cycle after
    // reset, exactly as it does after a restart pulse, so the conversion runs from here.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b1;
            done    <= 1'b0;
            restart <= 1'b0;
            code    <= '0;
            lead    <= LEAD;
            index   <= '0;
            weight  <= 11'd1;
            sum     <= '0;
        end else begin
            done    <= 1'b0;
            restart <= 1'b0;

            if (!busy) begin
                if (start_edge) begin
                    busy    <= 1'b1;
                    restart <= 1'b1;
                    lead    <= LEAD;
                    index   <= '0;
                    weight  <= 11'd1;
                    sum     <= '0;
                end
            end else if (lead != 2'd0) begin
                lead <= lead - 2'd1;
            end else begin
                // triangular weight: 1 up to 1024 at bit 1023, then down to 0 at bit 2047
                if (bs)
                    sum <= sum + 21'(weight);
                weight <= (index < PEAK) ? weight + 11'd1 : weight - 11'd1;
                index  <= index + 11'd1;

                // the last bit has weight 0, so sum is complete
                if (index == LAST) begin
                    code <= sum;
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
