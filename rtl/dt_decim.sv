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

    logic        start_caught;
    logic        start_taken;
    logic        start_taken_fall;
    logic        start_clear_n;
    logic [1:0]  start_sync;
    logic        start_edge;
    logic [1:0]  lead;
    logic [10:0] index;
    logic [10:0] weight;
    logic [20:0] sum;

    // start catch
    // A rising edge of START is held here until the synchroniser has passed it on, so a pulse
    // of any width counts. The catch is cleared from the rise that takes the edge to the next
    // fall, whether or not a conversion starts, and a later edge is caught again.
    assign start_clear_n = rst_n & ~(start_taken & ~start_taken_fall);

    always_ff @(posedge start or negedge start_clear_n) begin
        if (!start_clear_n)
            start_caught <= 1'b0;
        else
            start_caught <= 1'b1;
    end

    // start synchroniser, emptied when it hands on an edge
    assign start_edge = start_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync  <= 2'b00;
            start_taken <= 1'b0;
        end else begin
            start_sync  <= start_edge ? 2'b00 : {start_sync[0], start_caught};
            start_taken <= start_edge;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            start_taken_fall <= 1'b0;
        else
            start_taken_fall <= start_taken;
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

                // The last bit has weight 0, so sum is complete. An edge handed on at this rise
                // starts the next conversion at once, because its catch is being cleared now and
                // would otherwise miss a START in the next half period while BUSY reads low.
                if (index == LAST) begin
                    code <= sum;
                    done <= 1'b1;
                    if (start_edge) begin
                        restart <= 1'b1;
                        lead    <= LEAD;
                        index   <= '0;
                        weight  <= 11'd1;
                        sum     <= '0;
                    end else
                        busy <= 1'b0;
                end
            end
        end
    end

endmodule
