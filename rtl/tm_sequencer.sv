// tm_sequencer: the channel's test-mode sequencer.
//
// Fires n_inj test-charge injections through sel_lo and counts the discriminator's hits, one at most
// per injection. sel_lo rising (the injector's far plate from vhi to vlo) is the active edge; sel_lo
// falling is the return edge, which injects the opposite charge and leaves a tail the channel must
// recover from before the next injection (design review R9).
//
//   IDLE   sel_lo low. The tester changes its levels only here. A rising edge of start begins a run.
//   SETTLE sel_lo low for max(t_low, T_LOW_MIN) cycles before the first injection: absorbs level
//          steps, reset and abort tails.
//   HIGH   sel_lo high for max(t_high, T_HIGH_MIN) cycles: one injection and its counting window.
//   LOW    sel_lo low for max(t_low, T_LOW_MIN) cycles: return-edge recovery. Then HIGH again, or,
//          after the n_inj-th injection, done and back to IDLE (so done also means that the channel
//          has had its full recovery time after the last return edge).
//
// Counting. Each HIGH opens a window that lasts HIGH plus the synchroniser's latency (2 cycles): a
// hit that rises (asynchronously) while sel_lo is high, or up to 2 cycles after it falls, is counted,
// once per window. The window is taken in the synchronised domain by delaying sel_lo through the same
// number of flops as the hit. A hit that is already high (synchronised) when a window opens sets
// err_hit_open (sticky until the next start) and spoils that window: nothing is counted in it, even
// if the hit falls and rises again inside it. count saturates at 1023 (it cannot pass n_inj anyway).
//
// Interface conventions:
// - start is taken on its rising edge, in IDLE only: start while busy is ignored, and a start held
//   high starts one run. start clears count, done and err_hit_open.
// - n_inj = 0: a start clears count and the flags and sets done at once (next clock); no SETTLE, no
//   injection, busy stays low.
// - t_high and t_low are in clock cycles (20 ns at 50 MHz); values below the minimums, 0 included,
//   mean the minimums. n_inj is taken at the start; t_high and t_low are read live, at the start of
//   each period: hold them while busy.
// - start, n_inj, t_high, t_low come from the tester synchronously to clk; only hit is asynchronous.
//   rst_n asserts asynchronously; its release is taken to be synchronous to clk (no reset
//   synchroniser here).
// - busy: from the cycle after the start until done. done: from the end of the run to the next start.
// - Reset (rst_n low): IDLE, sel_lo low, count 0, all flags clear, at once (asynchronously).
//
// Every output is a flop output (sel_lo has its own flop, so it cannot glitch on a state change).

`timescale 1ns/1ps

module tm_sequencer (
    input  logic       clk,
    input  logic       rst_n,          // active low, asynchronous assert
    input  logic       start,          // rising edge starts a run (IDLE only)
    input  logic [9:0] n_inj,          // injections per run
    input  logic [9:0] t_high,         // sel_lo high time, cycles (min T_HIGH_MIN)
    input  logic [9:0] t_low,          // sel_lo low time, cycles (min T_LOW_MIN)
    input  logic       hit,            // discriminator output, asynchronous
    output logic       sel_lo,         // injector select: rising edge = active (injecting) edge
    output logic [9:0] count,          // hits counted in this run
    output logic       busy,
    output logic       done,
    output logic       err_hit_open    // a hit was high when a window opened
);

    // 200 cycles = 4 us: the return edge's rebound has died out before the next injection on slow parts.
    localparam logic [9:0] T_LOW_MIN  = 10'd200;
    // 50 cycles = 1 us: the 400 ns peaking-time limit plus the discriminator's slowest delay, so a short
    // t_high never cuts the pulse before its peak.
    localparam logic [9:0] T_HIGH_MIN = 10'd50;
    // Synchroniser depth; the window outlasts HIGH by this many cycles.
    localparam int SYNC = 2;

    typedef enum logic [1:0] {IDLE = 2'd0, SETTLE = 2'd1, HIGH = 2'd2, LOW = 2'd3} state_t;

    state_t     state;
    logic [9:0] tmr;                    // cycles left in the state, minus one
    logic [9:0] inj_left;               // injections still to fire in this run
    logic       start_q;                // start, one cycle late, for its rising edge
    logic [SYNC-1:0] hit_sync;          // synchroniser; hit_sync[SYNC-1] is the synchronised hit
    logic [SYNC+1:0] sel_dly;           // sel_lo delayed 1..SYNC+2 cycles: the window, synchronised
    logic            armed;             // window open, no hit counted yet, not spoiled

    logic [9:0] p_high, p_low;          // period lengths after the minimums
    logic       start_rise, hit_s, win, win_open, tmr_end, last;

    assign p_high     = (t_high < T_HIGH_MIN) ? T_HIGH_MIN : t_high;
    assign p_low      = (t_low  < T_LOW_MIN)  ? T_LOW_MIN  : t_low;
    assign start_rise = start & ~start_q;
    assign tmr_end    = (tmr == 10'd0);
    assign last       = (inj_left == 10'd0);

    // hit_s after clock edge m is the hit sampled at edge m-1; sel_dly[0] after edge m is sel_lo after
    // edge m-1. With sel_lo high after edges k..k+H-1, the window covers the hits sampled at edges
    // k..k+H+SYNC: sampled at k is the opening check, k+1..k+H+SYNC count (HIGH plus SYNC cycles).
    assign hit_s    = hit_sync[SYNC-1];
    assign win      = |sel_dly;
    assign win_open = sel_dly[0] & ~sel_dly[1];

    // Control: state, timer, injection counter, sel_lo, busy, done.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            tmr      <= 10'd0;
            inj_left <= 10'd0;
            start_q  <= 1'b0;
            sel_lo   <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b0;
        end else begin
            start_q <= start;
            case (state)
                IDLE: begin
                    sel_lo <= 1'b0;
                    if (start_rise) begin
                        inj_left <= n_inj;
                        if (n_inj == 10'd0) begin
                            done <= 1'b1;                   // nothing to do: done at once
                        end else begin
                            done  <= 1'b0;
                            busy  <= 1'b1;
                            state <= SETTLE;
                            tmr   <= p_low - 10'd1;
                        end
                    end
                end
                SETTLE, LOW: begin
                    if (!tmr_end) begin
                        tmr <= tmr - 10'd1;
                    end else if (state == LOW && last) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        state    <= HIGH;
                        sel_lo   <= 1'b1;                   // the active edge
                        inj_left <= inj_left - 10'd1;
                        tmr      <= p_high - 10'd1;
                    end
                end
                HIGH: begin
                    if (!tmr_end) begin
                        tmr <= tmr - 10'd1;
                    end else begin
                        state  <= LOW;
                        sel_lo <= 1'b0;                     // the return edge
                        tmr    <= p_low - 10'd1;
                    end
                end
                default: begin
                    state  <= IDLE;
                    sel_lo <= 1'b0;
                end
            endcase
        end
    end

    // Counting: synchroniser, window delay line, count and err_hit_open.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_sync     <= '0;
            sel_dly      <= '0;
            armed        <= 1'b0;
            count        <= 10'd0;
            err_hit_open <= 1'b0;
        end else begin
            hit_sync <= {hit_sync[SYNC-2:0], hit};
            sel_dly  <= {sel_dly[SYNC:0], sel_lo};
            if (state == IDLE && start_rise) begin
                count        <= 10'd0;
                err_hit_open <= 1'b0;
                armed        <= 1'b0;
            end else if (win_open) begin
                armed <= ~hit_s;
                if (hit_s)
                    err_hit_open <= 1'b1;
            end else if (win && armed && hit_s) begin
                armed <= 1'b0;
                if (count != 10'h3ff)
                    count <= count + 10'd1;
            end else if (!win) begin
                armed <= 1'b0;
            end
        end
    end

endmodule
