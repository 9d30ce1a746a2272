// tb_tm_sequencer: self-checking bench of tm_sequencer (Icarus: iverilog -g2012).
//
// Around a behavioural channel: each rising edge of sel_lo (the active edge) injects a charge q, in
// electrons, and the channel fires with the probability of the channel's S-curve at tt,
//   P(hit | q) = 0.5 * (1 + erf((q - SCURVE_MID_E) / (sqrt(2) * SCURVE_WIDTH_E))),
// drawn from a fixed seed (mid and width from rtl/tb_scurve.svh). A hit rises 100..400 ns after the
// active edge and stays high 100..500 ns (seeded draws). Even and odd injections may carry different
// charges; a charge of 10 widths above mid always fires and a charge of 0 never does, for the cases
// that need a known count. The S-curve case steps q over mid +- 3 widths and checks the count of every
// run against the hits the channel drew, exactly. A level-step or return-edge tail is a hit forced
// high by the case itself, and the edge cases drive the hit at exact offsets from sel_lo. The tester
// side drives its inputs on the falling clock edge (synchronously); the hit moves at arbitrary times.
//
// Prints, at the end, exactly:
//   failures = N          number of failed checks
//   unknown_outputs = N   outputs (of the 5) that were X or Z after reset and before the first start
// A watchdog counts clock cycles and ends the run as a failure if it exceeds WATCHDOG_CYCLES.

`timescale 1ns/1ps

module tb_tm_sequencer;

    localparam real    TCLK            = 20.0;      // 50 MHz
    localparam int     T_HIGH_MIN      = 50;
    localparam int     T_LOW_MIN       = 200;
    localparam int     WATCHDOG_CYCLES = 2_000_000;   // the whole bench takes ~610k
    localparam int     N_SCURVE        = 100;         // injections per charge step of the S-curve case

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic [9:0] n_inj, t_high, t_low;
    logic       hit;
    logic       sel_lo, busy, done, err_hit_open;
    logic [9:0] count;

    tm_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .n_inj(n_inj), .t_high(t_high), .t_low(t_low),
        .hit(hit), .sel_lo(sel_lo), .count(count), .busy(busy), .done(done),
        .err_hit_open(err_hit_open)
    );

    always #(TCLK / 2.0) clk = ~clk;

    // ---------------------------------------------------------------- bookkeeping
    int failures = 0;
    int unknown_outputs = 0;
    longint cycles = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("check failed at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic check_eq(input int got, input int exp, input string what);
        if (got !== exp) begin
            failures++;
            $display("check failed at %0.3f us: %s: got %0d, expected %0d", $realtime / 1000.0, what, got, exp);
        end
    endtask

    // Watchdog by cycle count.
    always @(posedge clk) begin
        cycles++;
        if (cycles > WATCHDOG_CYCLES) begin
            failures++;
            $display("watchdog: %0d cycles exceeded", WATCHDOG_CYCLES);
            finish_bench();
        end
    end

    task automatic finish_bench;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    endtask

    // ---------------------------------------------------------------- channel model
`include "rtl/tb_scurve.svh"

    localparam real Q_SURE = SCURVE_MID_E + 10.0 * SCURVE_WIDTH_E;   // P(hit) = 1.0 in double precision
    localparam real Q_NONE = 0.0;                                     // P(hit) = 0.0

    bit          ch_en     = 1'b0;      // model active
    real         ch_q_even = Q_SURE;    // charge of injections 0, 2, 4, ... of a run, electrons
    real         ch_q_odd  = Q_SURE;    // charge of injections 1, 3, 5, ...
    int          ch_idx    = 0;         // injections seen since the last clear
    int          ch_drawn  = 0;         // hits the channel drew since the last clear
    int          seed      = 20240611;  // fixed seed: hit delay and width
    int          hit_seed  = 6240175;   // fixed seed: hit or no hit
    logic        ch_hit  = 1'b0;        // the model's discriminator output
    logic        tail_hit = 1'b0;       // forced tails (level step, return edge)
    logic        man_hit = 1'b0;        // hits placed by a case at exact offsets

    assign hit = ch_hit | tail_hit | man_hit;

    task automatic ch_pulse(input real d_ns, input real w_ns);
        #(d_ns) ch_hit = 1'b1;
        #(w_ns) ch_hit = 1'b0;
    endtask

    // erf by Abramowitz and Stegun 7.1.26 (|error| < 1.5e-7): the curve's shape only; the checks
    // compare the count with the draws themselves.
    function automatic real erf(input real x);
        real t, y, ax;
        ax = (x < 0.0) ? -x : x;
        t  = 1.0 / (1.0 + 0.3275911 * ax);
        y  = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 +
             t * 1.061405429)))) * $exp(-ax * ax);
        return (x < 0.0) ? -y : y;
    endfunction

    // The channel's S-curve at tt: probability of a hit for an injected charge q (electrons).
    function automatic real p_hit(input real q);
        return 0.5 * (1.0 + erf((q - SCURVE_MID_E) / ($sqrt(2.0) * SCURVE_WIDTH_E)));
    endfunction

    // Charges of the even and odd injections of the next runs.
    task automatic set_charge(input real q_even, input real q_odd);
        ch_q_even = q_even;
        ch_q_odd  = q_odd;
    endtask

    always @(posedge sel_lo) begin
        if (ch_en) begin
            real q, u;
            q = (ch_idx % 2 == 0) ? ch_q_even : ch_q_odd;
            u = ($unsigned($random(hit_seed)) + 0.5) / 4294967296.0;          // uniform in (0, 1)
            if (u < p_hit(q)) begin
                real d, w;
                ch_drawn++;
                d = 100.0 + ($unsigned($random(seed)) % 300001) / 1000.0;  // 100..400 ns
                w = 100.0 + ($unsigned($random(seed)) % 400001) / 1000.0;  // 100..500 ns
                fork
                    ch_pulse(d, w);
                join_none
            end
            ch_idx++;
        end
    end

    // ---------------------------------------------------------------- sel_lo monitor
    // High and low times of sel_lo in clock cycles (rounded), per run.
    realtime t_rise, t_fall, t_start;
    bit      have_fall;
    int      n_pulses, hi_min, hi_max, lo_min, lo_max, settle;

    task automatic mon_clear;
        n_pulses = 0; have_fall = 0;
        hi_min = 1 << 30; hi_max = -1; lo_min = 1 << 30; lo_max = -1; settle = -1;
    endtask

    always @(posedge sel_lo) begin
        t_rise = $realtime;
        if (n_pulses == 0)
            settle = $rtoi((t_rise - t_start) / TCLK + 0.5);
        if (have_fall) begin
            int lo;
            lo = $rtoi((t_rise - t_fall) / TCLK + 0.5);
            if (lo < lo_min) lo_min = lo;
            if (lo > lo_max) lo_max = lo;
        end
        n_pulses++;
    end

    always @(negedge sel_lo) begin
        if (n_pulses > 0) begin
            int hi;
            t_fall = $realtime;
            hi = $rtoi((t_fall - t_rise) / TCLK + 0.5);
            if (hi < hi_min) hi_min = hi;
            if (hi > hi_max) hi_max = hi;
            have_fall = 1;
        end
    end

    // ---------------------------------------------------------------- tester tasks
    function automatic int eff(input int t, input int tmin);
        return (t < tmin) ? tmin : t;
    endfunction

    // Expected cycles from the edge that takes start to the edge that sets done.
    function automatic int run_cycles(input int n, input int th, input int tl);
        return eff(tl, T_LOW_MIN) + n * (eff(th, T_HIGH_MIN) + eff(tl, T_LOW_MIN));
    endfunction

    // Pulse start for one cycle and return at the falling edge after the edge that takes it.
    task automatic pulse_start(input int n, input int th, input int tl);
        @(negedge clk);
        n_inj = n; t_high = th; t_low = tl; start = 1'b1;
        @(posedge clk);
        t_start = $realtime;
        @(negedge clk);
        start = 1'b0;
    endtask

    // One run: start, wait for done (busy checked high throughout), check its length.
    task automatic run(input int n, input int th, input int tl, input string name);
        int j, busy_low, limit;
        mon_clear();
        ch_idx = 0; ch_drawn = 0;
        pulse_start(n, th, tl);
        j = 0; busy_low = 0;
        limit = run_cycles(n, th, tl) + 100;
        while (done !== 1'b1 && j < limit) begin
            if (busy !== 1'b1) busy_low++;
            @(negedge clk);
            j++;
        end
        check(done === 1'b1, {name, ": done never came"});
        check_eq(j, run_cycles(n, th, tl), {name, ": cycles from start to done"});
        check_eq(busy_low, 0, {name, ": cycles with busy low while running"});
        check(busy === 1'b0, {name, ": busy low with done"});
        check_eq(n_pulses, n, {name, ": sel_lo pulses"});
        check(sel_lo === 1'b0, {name, ": sel_lo low at done"});
    endtask

    // Idle for some cycles; sel_lo must stay low and busy must stay low.
    task automatic idle_check(input int ncyc, input string name);
        int bad;
        bad = 0;
        repeat (ncyc) begin
            @(negedge clk);
            if (sel_lo !== 1'b0 || busy !== 1'b0) bad++;
        end
        check_eq(bad, 0, {name, ": idle cycles with sel_lo or busy high"});
    endtask

    // Outputs seen X or Z: sel_lo, count, busy, done, err_hit_open.
    logic [4:0] seen = 5'b0;

    task automatic count_unknowns;
        if ($isunknown(sel_lo))       seen[0] = 1'b1;
        if ($isunknown(count))        seen[1] = 1'b1;
        if ($isunknown(busy))         seen[2] = 1'b1;
        if ($isunknown(done))         seen[3] = 1'b1;
        if ($isunknown(err_hit_open)) seen[4] = 1'b1;
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        int f0, cnt_mid;

        rst_n = 1'b1; start = 1'b0; n_inj = 10'd4; t_high = 10'd0; t_low = 10'd0;
        t_start = 0; mon_clear();

        // ---- reset: outputs known and zero after reset, before any start
        f0 = failures;
        #3.3 rst_n = 1'b0;              // before the first clock edge
        #1;
        count_unknowns();
        check(sel_lo === 1'b0 && count === 10'd0 && busy === 1'b0 && done === 1'b0 &&
              err_hit_open === 1'b0, "reset: outputs zero at once (asynchronous)");
        repeat (4) begin @(negedge clk); count_unknowns(); end
        rst_n = 1'b1;
        repeat (50) begin
            @(negedge clk);
            count_unknowns();
            check(sel_lo === 1'b0 && count === 10'd0 && busy === 1'b0 && done === 1'b0 &&
                  err_hit_open === 1'b0, "reset: outputs zero after release, before a start");
        end
        unknown_outputs = $countones(seen);
        $display("case reset: %0s", (failures == f0 && unknown_outputs == 0) ? "pass" : "FAIL");

        // ---- n_inj = 4, every injection above threshold, minimum times
        f0 = failures;
        ch_en = 1; set_charge(Q_SURE, Q_SURE);
        run(4, 0, 0, "all hits");
        check_eq(count, 4, "all hits: count");
        check_eq(err_hit_open, 0, "all hits: err_hit_open");
        // t_high = 0 and t_low = 0 mean the minimums: measured on sel_lo
        check_eq(hi_min, T_HIGH_MIN, "t_high 0: shortest sel_lo high, cycles");
        check_eq(hi_max, T_HIGH_MIN, "t_high 0: longest sel_lo high, cycles");
        check_eq(lo_min, T_LOW_MIN, "t_low 0: shortest sel_lo low, cycles");
        check_eq(lo_max, T_LOW_MIN, "t_low 0: longest sel_lo low, cycles");
        check_eq(settle, T_LOW_MIN, "t_low 0: SETTLE before the first injection, cycles");
        idle_check(300, "all hits");
        check(done === 1'b1 && count === 10'd4, "all hits: done and count hold until the next start");
        $display("case all hits (count %0d, high %0d, low %0d, settle %0d cycles): %0s", count,
                 hi_min, lo_min, settle, (failures == f0) ? "pass" : "FAIL");

        // ---- no hits
        f0 = failures;
        set_charge(Q_NONE, Q_NONE);
        run(4, 0, 0, "no hits");
        check_eq(count, 0, "no hits: count");
        check_eq(err_hit_open, 0, "no hits: err_hit_open");
        $display("case no hits (count %0d): %0s", count, (failures == f0) ? "pass" : "FAIL");

        // ---- hits on alternate windows
        f0 = failures;
        set_charge(Q_SURE, Q_NONE);     // injections 0 and 2 of 4
        run(4, 0, 0, "alternate");
        check_eq(count, 2, "alternate: count");
        check_eq(err_hit_open, 0, "alternate: err_hit_open");
        set_charge(Q_NONE, Q_SURE);     // injections 1, 3, 5 of 6
        run(6, 0, 0, "alternate odd");
        check_eq(count, 3, "alternate odd: count");
        $display("case alternate hits: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- the S-curve: charge stepped from mid - 3 to mid + 3 widths in half widths, N_SCURVE
        // injections a step at the minimum times, each hit drawn from P(hit | q). The count must equal
        // the hits drawn, exactly, at every step. The draws must also follow the curve (within 4 sigma
        // of the binomial plus one), so that the case does exercise both hits and misses.
        f0 = failures;
        for (int k = -6; k <= 6; k++) begin
            real q, p, sd, dev;
            string name;
            q = SCURVE_MID_E + 0.5 * k * SCURVE_WIDTH_E;
            p = p_hit(q);
            name = $sformatf("S-curve q %0.0f e-", q);
            set_charge(q, q);
            run(N_SCURVE, 0, 0, name);
            check_eq(count, ch_drawn, {name, ": count against the hits drawn"});
            check_eq(err_hit_open, 0, {name, ": err_hit_open"});
            sd  = $sqrt(N_SCURVE * p * (1.0 - p));
            dev = ch_drawn - N_SCURVE * p;
            check((dev < 0.0 ? -dev : dev) <= 4.0 * sd + 1.0, {name, ": hits drawn against the S-curve"});
            $display("  S-curve q %0.0f e- (mid %0.1f widths): P %0.4f, expected %0.1f, drawn %0d, counted %0d",
                     q, 0.5 * k, p, N_SCURVE * p, ch_drawn, count);
        end
        $display("case S-curve (13 steps of %0d injections): %0s", N_SCURVE, (failures == f0) ? "pass" : "FAIL");

        // ---- programmed times: just below, at and above the minimums
        f0 = failures;
        set_charge(Q_SURE, Q_SURE);
        run(3, 49, 199, "times 49/199");
        check_eq(hi_max, T_HIGH_MIN, "t_high 49: sel_lo high, cycles");
        check_eq(lo_max, T_LOW_MIN, "t_low 199: sel_lo low, cycles");
        run(3, 51, 201, "times 51/201");
        check_eq(hi_min, 51, "t_high 51: sel_lo high, cycles");
        check_eq(lo_min, 201, "t_low 201: sel_lo low, cycles");
        check_eq(settle, 201, "t_low 201: SETTLE, cycles");
        check_eq(count, 3, "times 51/201: count");
        run(2, 1023, 1023, "times 1023/1023");
        check_eq(hi_min, 1023, "t_high 1023: sel_lo high, cycles");
        check_eq(hi_max, 1023, "t_high 1023: sel_lo high, cycles");
        check_eq(lo_min, 1023, "t_low 1023: sel_lo low, cycles");
        check_eq(count, 2, "times 1023/1023: count");
        $display("case programmed times: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- window edges: hits placed at exact offsets from sel_lo's rise (t_high = 60)
        // sel_lo rises at clock edge k and falls at edge k+H; the window takes hits that rise after
        // edge k and up to edge k+H+2 (HIGH plus the synchroniser's 2 cycles).
        f0 = failures;
        ch_en = 0;
        fork
            run(9, 60, 0, "window edges");
            begin : edges
                real off[9];                     // ns from sel_lo rising; < 0: two pulses
                int H;
                H = 60;
                off[0] = (H - 1) * TCLK + 5.0;   // last cycle of HIGH: counted
                off[1] = (H - 2) * TCLK + 5.0;   // second-last cycle: counted
                off[2] = H * TCLK - 1.0;         // 1 ns before sel_lo falls: counted
                off[3] = (H + 1) * TCLK + 5.0;   // 2nd cycle after the fall, in the extension: counted
                off[4] = (H + 3) * TCLK + 5.0;   // after the window: not counted, no error
                off[5] = 1 * TCLK + 5.0;         // early in the window: counted
                off[6] = -1.0;                   // two pulses in one window: counted once
                off[7] = (H + 2) * TCLK + 5.0;   // 3rd cycle after the fall: just outside, not counted
                off[8] = 5.0;                    // 5 ns after sel_lo rises: counted
                for (int k = 0; k < 9; k++) begin
                    @(posedge sel_lo);
                    if (off[k] >= 0.0) begin
                        #(off[k]) man_hit = 1'b1;
                        #100.0    man_hit = 1'b0;
                    end else begin
                        #150.0 man_hit = 1'b1;
                        #100.0 man_hit = 1'b0;
                        #200.0 man_hit = 1'b1;
                        #100.0 man_hit = 1'b0;
                    end
                end
            end
        join
        check_eq(count, 7, "window edges: count (7 of 9 windows)");
        check_eq(err_hit_open, 0, "window edges: err_hit_open (hits after a window)");
        // the opening edge: a hit rising 5 ns before sel_lo rises is high at the opening
        fork
            run(2, 0, 0, "opening edge");
            begin
                @(posedge sel_lo);
                #((T_HIGH_MIN + T_LOW_MIN) * TCLK - 5.0) man_hit = 1'b1;
                #300.0 man_hit = 1'b0;
            end
        join
        check_eq(count, 0, "opening edge: count");
        check_eq(err_hit_open, 1, "opening edge: err_hit_open");
        $display("case window edges: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- hit high at a window opening: err_hit_open, that window not counted
        f0 = failures;
        ch_en = 1; set_charge(Q_SURE, Q_SURE);
        fork
            run(4, 0, 0, "hit open");
            begin
                // a tail high across the 2nd opening, falling 50 ns after it: the channel's own hit
                // then rises inside the window, and still must not count
                @(posedge sel_lo);
                @(negedge sel_lo);
                #(T_LOW_MIN * TCLK - 300.0) tail_hit = 1'b1;
                @(posedge sel_lo);
                #50.0 tail_hit = 1'b0;
            end
        join
        check_eq(count, 3, "hit open: count");
        check_eq(err_hit_open, 1, "hit open: err_hit_open");
        idle_check(100, "hit open");
        check_eq(err_hit_open, 1, "hit open: err_hit_open sticky until the next start");
        // the next start clears it
        run(4, 0, 0, "after hit open");
        check_eq(err_hit_open, 0, "after hit open: err_hit_open cleared by start");
        check_eq(count, 4, "after hit open: count");
        $display("case hit high at opening: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- level-step tail before the start: SETTLE absorbs it
        f0 = failures;
        fork
            run(4, 0, 0, "level step");
            begin
                tail_hit = 1'b1;                 // high while idle: a level step 200 ns before start
                @(posedge clk);
                #(1500.0) tail_hit = 1'b0;       // falls 1.5 us into SETTLE
            end
        join
        check_eq(count, 4, "level step: count");
        check_eq(err_hit_open, 0, "level step: err_hit_open");
        $display("case level step then start: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- reset mid-window, then a start
        f0 = failures;
        fork
            begin
                mon_clear(); ch_idx = 0;
                pulse_start(4, 0, 0);
            end
            begin
                @(posedge sel_lo);
                @(posedge sel_lo);
                #(300.3);                        // inside the 2nd HIGH, off the clock edge
                cnt_mid = count;
                rst_n = 1'b0;
                #1;
                check(sel_lo === 1'b0, "reset mid-window: sel_lo low at once");
                check(busy === 1'b0 && done === 1'b0 && count === 10'd0 && err_hit_open === 1'b0,
                      "reset mid-window: count and flags clear at once");
            end
        join
        check_eq(cnt_mid, 1, "reset mid-window: count before the reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        idle_check(400, "reset mid-window");
        check(done === 1'b0 && count === 10'd0, "reset mid-window: IDLE, no run");
        ch_idx = 0;
        run(4, 0, 0, "after reset");
        check_eq(count, 4, "after reset: count");
        $display("case reset mid-window then start: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- start while busy is ignored (in SETTLE, HIGH and LOW)
        f0 = failures;
        fork
            run(4, 0, 0, "start while busy");
            begin
                repeat (60) @(negedge clk);
                n_inj = 10'd7;                                       // n_inj is taken at the start
                start = 1'b1; @(negedge clk); start = 1'b0;         // in SETTLE
                @(posedge sel_lo); @(posedge sel_lo);
                repeat (45) @(negedge clk);                          // after the 2nd hit: count 2
                start = 1'b1; @(negedge clk); start = 1'b0;         // in HIGH
                @(negedge sel_lo);
                repeat (20) @(negedge clk);
                start = 1'b1; repeat (3) @(negedge clk); start = 1'b0;  // in LOW
            end
        join
        check_eq(count, 4, "start while busy: count not cleared");
        check_eq(n_pulses, 4, "start while busy: n_inj taken at the start");
        $display("case start while busy: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- start held high: one run only
        f0 = failures;
        mon_clear(); ch_idx = 0;
        @(negedge clk);
        n_inj = 10'd2; t_high = 10'd0; t_low = 10'd0; start = 1'b1;
        @(posedge clk) t_start = $realtime;
        repeat (run_cycles(2, 0, 0) + 5) @(negedge clk);
        check(done === 1'b1 && busy === 1'b0, "start held: done");
        repeat (500) @(negedge clk);
        check(done === 1'b1 && busy === 1'b0, "start held: no second run");
        check_eq(n_pulses, 2, "start held: sel_lo pulses");
        check_eq(count, 2, "start held: count");
        start = 1'b0;
        $display("case start held high: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- n_inj = 0: done at once, no injection, count and flags cleared
        f0 = failures;
        fork                                        // leave count 3 and err_hit_open set first
            run(4, 0, 0, "before n_inj 0");
            begin
                @(posedge sel_lo); @(negedge sel_lo);
                #(T_LOW_MIN * TCLK - 300.0) tail_hit = 1'b1;
                @(posedge sel_lo);
                #50.0 tail_hit = 1'b0;
            end
        join
        check(count === 10'd3 && err_hit_open === 1'b1, "before n_inj 0: count 3, err_hit_open");
        mon_clear();
        pulse_start(0, 0, 0);
        check(done === 1'b1, "n_inj 0: done at once");
        check(count === 10'd0 && err_hit_open === 1'b0 && busy === 1'b0,
              "n_inj 0: count and err cleared, busy low");
        idle_check(400, "n_inj 0");
        check_eq(n_pulses, 0, "n_inj 0: sel_lo pulses");
        check(done === 1'b1, "n_inj 0: done holds");
        run(1, 0, 0, "after n_inj 0");
        check_eq(count, 1, "after n_inj 0: count");
        $display("case n_inj 0: %0s", (failures == f0) ? "pass" : "FAIL");

        // ---- n_inj = 1023 (full scale of the counters), every injection above threshold
        f0 = failures;
        set_charge(Q_SURE, Q_SURE);
        run(1023, 0, 0, "n_inj 1023");
        check_eq(count, 1023, "n_inj 1023: count");
        check_eq(err_hit_open, 0, "n_inj 1023: err_hit_open");
        $display("case n_inj 1023 (count %0d): %0s", count, (failures == f0) ? "pass" : "FAIL");

        finish_bench();
    end

endmodule
