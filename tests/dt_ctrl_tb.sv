`timescale 1ns/1ps

module dt_ctrl_tb;

    localparam real PERIOD = 1000.0;
    localparam logic [15:0] SEED = 16'hACE1;
    localparam int RANDOM_CYCLES = 70000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       restart;
    logic       q;
    logic       sel_p;
    logic       sel_n;
    logic [5:0] dem;
    logic       swap;
    logic       dither;
    logic       frst;
    logic       bs;
    logic       chop;

    dt_ctrl #(.LFSR_SEED(SEED)) dut (
        .clk(clk), .rst_n(rst_n), .restart(restart), .q(q),
        .sel_p(sel_p), .sel_n(sel_n), .dem(dem), .swap(swap),
        .dither(dither), .frst(frst), .bs(bs), .chop(chop)
    );

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("error: %s at %t", what, $realtime);
        end
    endtask

    function automatic logic [15:0] lfsr_step(input logic [15:0] state);
        return {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
    endfunction

    // xor reduction, because $isunknown returned 1 on known outputs in Icarus 13
    function automatic bit outputs_known();
        return (^{sel_p, sel_n, dem, swap, dither, frst, bs, chop}) !== 1'bx;
    endfunction

    // reference state, advanced at every clk rise
    logic [15:0] ref_lfsr;
    logic [9:0]  ref_cycle;
    int          chop_turns;
    int          chop_phase;
    logic [5:0]  ref_dem;
    logic        ref_swap;
    int          bit0_cycles;
    int          wraps;
    int          swap_toggles;
    bit [5:0]    visited;

    // clock with q moved shortly after the fall, as the latch does
    task automatic cycle(input logic q_next, input logic restart_next);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 4) restart = restart_next;
        #(PERIOD / 4) clk = 1'b0;
        #(PERIOD / 20) q = q_next;
    endtask

    // one clk rise against the reference, with the inputs held before it
    task automatic checked_cycle(input logic q_next, input logic restart_next);
        logic       q_held;
        logic [5:0] dem_before;
        logic       swap_before;
        logic       frst_before;
        logic       restart_held;
        logic       chop_before;
        logic       bit_held;
        logic [1:0] sel_before;
        logic       chop_now;
        logic       run_now;
        q_held = q;
        sel_before = {sel_p, sel_n};
        chop_before = chop;
        bit_held = q_held ^ chop_before;
        dem_before = dem;
        swap_before = swap;
        frst_before = frst;
        restart_held = restart;

        #(PERIOD / 2) clk = 1'b1;
        #1;
        check({sel_p, sel_n} === sel_before, "sel moved at the clk rise");
        check(outputs_known(), "unknown output");
        check(bs === bit_held, "bs is not the held q through the chop");
        check($onehot(dem), "dem not one-hot");
        check(frst === restart_held, "frst does not follow the restart pulse");

        if (restart_held) begin
            check(dither === 1'b0, "dither high during frst");
            ref_dem = 6'b000001;
            ref_swap = 1'b0;
            ref_lfsr = SEED;
        end else if (frst_before) begin
            check(dem === dem_before, "dem moved at the end of frst");
            check(dither === ref_lfsr[15], "dither differs from the lfsr after frst");
        end else begin
            ref_lfsr = lfsr_step(ref_lfsr);
            check(dither === ref_lfsr[15], "dither differs from the lfsr");
            if (!bit_held) begin
                bit0_cycles++;
                ref_dem = {ref_dem[4:0], ref_dem[5]};
                check(dem === {dem_before[4:0], dem_before[5]}, "dem did not move one place after bit 0");
                if (dem_before[5]) begin
                    wraps++;
                    ref_swap = ~ref_swap;
                    check(swap === ~swap_before, "swap did not toggle at the wrap");
                end else begin
                    check(swap === swap_before, "swap toggled inside a round");
                end
            end else begin
                check(dem === dem_before, "dem moved after bit 1");
                check(swap === swap_before, "swap toggled after bit 1");
            end
        end
        check(dem === ref_dem, "dem differs from the reference");
        check(swap === ref_swap, "swap differs from the reference");
        if (swap !== swap_before)
            swap_toggles++;
        visited |= dem;

        // chop is bit 9 of the cycles since frst, counted from 384
        ref_cycle = (restart_held || frst_before) ? 10'd384 : ref_cycle + 10'd1;
        check(chop === ref_cycle[9], "chop is not bit 9 of the cycle count");
        if (chop !== chop_before)
            chop_turns++;

        // sel holds through phase A, then decodes q with this cycle's chop and frst from the fall on
        chop_now = ref_cycle[9];
        run_now = ~restart_held;
        #(PERIOD / 4 - 1) restart = restart_next;
        #(PERIOD / 4 - 1);
        check({sel_p, sel_n} === sel_before, "sel moved in phase A");
        #1 clk = 1'b0;
        #1;
        check({sel_p, sel_n} === {~(q ^ chop_now) & run_now, (q ^ chop_now) & run_now},
              "sel at the fall is not the held q decoded with this cycle's chop and frst");
        #(PERIOD / 20 - 1) q = q_next;
        #1;
        check({sel_p, sel_n} === {~(q ^ chop_now) & run_now, (q ^ chop_now) & run_now}, "sel does not follow q");
        #(PERIOD / 20);
        q = ~q;
        #1;
        check({sel_p, sel_n} === {~(q ^ chop_now) & run_now, (q ^ chop_now) & run_now}, "sel does not follow a q change");
        q = ~q;
        #1;
        check({sel_p, sel_n} === {~(q ^ chop_now) & run_now, (q ^ chop_now) & run_now}, "sel does not follow q back");
    endtask

    int seed;
    int steps;
    logic [15:0] probe;

    initial begin
        seed = 20240617;
        $timeformat(-9, 0, " ns", 0);

        // inputs leave x at time zero, so reset sees a falling edge
        rst_n = 1'b0;
        restart = 1'b0;
        q = 1'b0;

        // reference lfsr is maximal length
        probe = lfsr_step(SEED);
        steps = 1;
        while (probe !== SEED && steps < 70000) begin
            probe = lfsr_step(probe);
            steps++;
        end
        check(steps == 65535, "lfsr period is not 65535");

        // reset with q and restart at both levels
        #(PERIOD / 3);
        check(outputs_known(), "unknown output in reset");
        check(frst === 1'b1, "frst low in reset");
        check(sel_p === 1'b0 && sel_n === 1'b0, "sel high in reset");
        check(dem === 6'b000001 && swap === 1'b0 && dither === 1'b0 && bs === 1'b0, "reset state");
        q = 1'b1;
        restart = 1'b1;
        repeat (3) cycle(1'b1, 1'b1);
        check(outputs_known(), "unknown output in reset with clk running");
        check(frst === 1'b1 && sel_p === 1'b0 && sel_n === 1'b0, "frst or sel in reset with clk running");
        restart = 1'b0;
        q = 1'b0;

        // release mid-cycle: frst covers the partial and the first whole cycle
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4);
        check(frst === 1'b1, "frst low after release");
        #(PERIOD / 2) clk = 1'b1;
        #1;
        check(frst === 1'b1, "frst low in the first whole cycle");
        check(outputs_known(), "unknown output after release");
        #(PERIOD / 2 - 1) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
        #1;
        check(frst === 1'b0, "frst high after the first whole cycle");
        check(dem === 6'b000001 && swap === 1'b0, "dem or swap not cleared after reset");
        check(dither === SEED[15], "dither after reset is not the seed bit");
        ref_lfsr = SEED;
        ref_dem = 6'b000001;
        ref_swap = 1'b0;
        ref_cycle = 10'd384;
        chop_turns = 0;
        #(PERIOD / 2 - 1) clk = 1'b0;
        #(PERIOD / 20);

        // a restart held for three cycles holds frst for three
        checked_cycle(1'b0, 1'b1);
        checked_cycle(1'b0, 1'b1);
        checked_cycle(1'b0, 1'b1);
        checked_cycle(1'b1, 1'b0);
        check(frst === 1'b1, "frst low in the last cycle after a held restart");
        checked_cycle(1'b0, 1'b0);
        check(frst === 1'b0, "frst high two cycles after restart fell");

        // all zeros: dem moves every cycle, swap every six
        bit0_cycles = 0;
        wraps = 0;
        swap_toggles = 0;
        visited = '0;
        repeat (24) checked_cycle(1'b0, 1'b0);
        check(visited == 6'b111111, "dem did not visit all six states");
        check(wraps == 4 && swap_toggles == 4, "swap count over four rounds of bit 0");

        // all ones: nothing moves but the lfsr
        repeat (12) checked_cycle(1'b1, 1'b0);

        // restart pulses of one cycle, twice
        checked_cycle(1'b0, 1'b1);
        checked_cycle(1'b0, 1'b0);
        checked_cycle(1'b0, 1'b0);
        checked_cycle(1'b0, 1'b1);
        checked_cycle(1'b0, 1'b0);

        // random bits of varied density, past one lfsr period
        bit0_cycles = 0;
        wraps = 0;
        swap_toggles = 0;
        visited = '0;
        chop_turns = 0;
        chop_phase = ref_cycle % 512;
        for (int n = 0; n < RANDOM_CYCLES; n++)
            checked_cycle(($unsigned($random(seed)) % 100) < (20 + (n / 1000) % 60), 1'b0);
        check(visited == 6'b111111, "dem did not visit all six states in the random run");
        check(wraps == swap_toggles, "swap toggles differ from rounds");
        check(wraps == bit0_cycles / 6, "rounds differ from a sixth of the bit-0 cycles");
        check(chop_turns == (chop_phase + RANDOM_CYCLES) / 512, "chop did not turn every 512 cycles");

        // asynchronous reset mid-cycle
        #(PERIOD / 8) rst_n = 1'b0;
        #1;
        check(frst === 1'b1 && sel_p === 1'b0 && sel_n === 1'b0, "reset is not asynchronous");
        check(dem === 6'b000001 && swap === 1'b0 && dither === 1'b0 && bs === 1'b0 && chop === 1'b0,
              "state after asynchronous reset");
        check(outputs_known(), "unknown output after asynchronous reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "dt_ctrl bench failed");
        $finish;
    end

endmodule
