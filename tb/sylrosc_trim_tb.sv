// sylrosc trim logic testbench
`timescale 1ns / 1ps

module sylrosc_trim_tb;

    localparam int  REF_CYCLES = 8;
    localparam real REF_NS     = 1.0e9 / 32768.0;
    localparam real WINDOW_US  = REF_CYCLES * 1.0e6 / 32768.0;
    localparam real TARGET_MHZ = 4.0;
    localparam real START_MIN_NS = 20000.0;
    localparam int  DONE_PERIODS = 400;
    localparam int  RANDOM_CASES = 36;
    localparam real STALL_NS   = 500000.0;

    // A count is exact to one CLK period at each end of the window, and each synchroniser may
    // add a cycle, so a count lies within 2 of f times the window. Two codes whose errors differ
    // by less than 5 counts (0.5%, two such counts each and the target's rounding to 977) may
    // therefore go either way, and the bench accepts either of them.
    localparam real ALLOW_COUNTS = 5.0;

    // RST_N, EN and READY start unknown, so that their first level at 1 ns is an edge the flops see
    logic refclk = 1'b0, rst_n, en, ready, ready_level, ready_dip = 1'b0;
    logic clk, done, busy;
    logic [5:0] trim;

    sylrosc_trim #(.REF_CYCLES(REF_CYCLES)) dut (
        .refclk (refclk),
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .ready  (ready),
        .trim   (trim),
        .done   (done),
        .busy   (busy)
    );

    sylrosc_macro_model macro (.en(en), .ready(ready), .trim(trim), .clk(clk));

    // the macro's READY: the case's level, with the dips that follow code changes
    assign ready = ready_level & !ready_dip;

    integer seed = 1;
    integer checks = 0, failures = 0;
    string  case_name = "reset";

    function automatic real uniform(input real lo, input real hi);
        uniform = lo + (hi - lo) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %.3f us: %s", case_name, $realtime / 1000.0, what);
        end
    endtask

    // REFCLK from a random phase
    task automatic run_refclk();
        #(uniform(1.0, REF_NS));
        forever #(REF_NS / 2.0) refclk = ~refclk;
    endtask

    // reset: every output back to its start value at once
    always @(negedge rst_n) begin
        #1;
        check(trim == 6'b100000 && done == 1'b0 && busy == 1'b0,
              $sformatf("reset left trim %0d, done %b, busy %b", trim, done, busy));
    end

    // EN low: DONE and BUSY fall at once, and TRIM stays where it is
    always @(negedge en) begin
        #1;
        check(done == 1'b0 && busy == 1'b0, $sformatf("EN low left done %b, busy %b", done, busy));
    end

    always @(trim)
        if (en === 1'b0 && rst_n === 1'b1)
            check(1'b0, $sformatf("code moved to %0d while EN was low", trim));

    // each search starts from the MSB, at least 20 us after EN and reset release
    real    t_start = 0.0;
    integer windows = 0;
    logic [5:0] trim_open;

    // A window during which READY fell or CLK stopped must decide nothing: the code holds and
    // DONE stays low until a clean window has shut.
    logic window_dirty = 1'b0, shut_dirty = 1'b0;
    integer void_windows = 0;

    always @(posedge en or posedge rst_n) begin
        t_start = $realtime;
        windows = 0;
        shut_dirty = 1'b0;
    end

    always @(negedge ready)
        if (dut.window)
            window_dirty = 1'b1;

    always @(posedge macro.stalled)
        if (dut.window)
            window_dirty = 1'b1;

    always @(negedge dut.window) begin
        shut_dirty = window_dirty;
        if (window_dirty)
            void_windows++;
    end

    always @(trim or posedge done)
        if (shut_dirty && en === 1'b1 && rst_n === 1'b1)
            check(1'b0, $sformatf("a window spoilt by READY or CLK decided a bit (code %0d, done %b)", trim, done));

    always @(posedge dut.window) begin
        window_dirty = ready !== 1'b1 || macro.stalled;
        windows++;
        trim_open = trim;
        if (windows == 1) begin
            check(trim == 6'b100000, $sformatf("first window at code %0d, not 32", trim));
            check($realtime - t_start >= START_MIN_NS,
                  $sformatf("first window %.1f us after EN", ($realtime - t_start) / 1000.0));
        end
    end

    // edges of CLK at the pin and of both clocks inside the logic, past their gates
    integer clk_edges = 0, gclk_edges = 0, rclk_edges = 0;

    always @(posedge clk)
        clk_edges++;

    always @(posedge dut.gclk)
        gclk_edges++;

    always @(posedge dut.rclk)
        rclk_edges++;

    always @(negedge dut.window)
        if (dut.ref_rst_n === 1'b1)
            check(trim == trim_open, $sformatf("code moved from %0d to %0d inside a window", trim_open, trim));

    // frequency table: ln f steps from step0 (code 0 to 1) to step62 (code 62 to 63), with
    // 4.00 MHz at position x in codes (x outside 0-63 puts it beyond an end)
    real ln_f [0:63];

    task automatic make_table(input real step0_pct, input real step62_pct, input real x);
        real pos, offset;
        int  k;
        ln_f[0] = 0.0;
        for (int c = 1; c < 64; c++)
            ln_f[c] = ln_f[c - 1] + $ln(1.0 + (step0_pct + (step62_pct - step0_pct) * (c - 1) / 62.0) / 100.0);
        k = (x < 0.0) ? 0 : (x >= 63.0) ? 62 : int'($floor(x));
        pos = ln_f[k] + (x - k) * (ln_f[k + 1] - ln_f[k]);
        offset = $ln(TARGET_MHZ) - pos;
        for (int c = 0; c < 64; c++)
            macro.f_mhz[c] = $exp(ln_f[c] + offset);
    endtask

    // the nearest code, and a runner-up whose error is within the allowance
    int best, second;

    task automatic expected();
        real err, err_best, err_second;
        best = 0;
        second = -1;
        err_best = 1.0e9;
        err_second = 1.0e9;
        for (int c = 0; c < 64; c++) begin
            err = (macro.f_mhz[c] > TARGET_MHZ ? macro.f_mhz[c] - TARGET_MHZ : TARGET_MHZ - macro.f_mhz[c]) * WINDOW_US;
            if (err < err_best) begin
                second = best;
                err_second = err_best;
                best = c;
                err_best = err;
            end else if (err < err_second) begin
                second = c;
                err_second = err;
            end
        end
        if (err_second - err_best >= ALLOW_COUNTS)
            second = -1;
    endtask

    task automatic wait_done(input string when);
        int n;
        for (n = 0; n < DONE_PERIODS && !done; n++)
            @(posedge refclk);
        check(done === 1'b1, $sformatf("no DONE %0d REFCLK periods %s", DONE_PERIODS, when));
    endtask

    task automatic check_result();
        logic [5:0] held;
        string other;
        integer pin_edges, logic_edges, ref_edges;
        #1;
        check(busy === 1'b0, "busy still high with DONE");
        check(trim == best || trim == second,
              $sformatf("code %0d, nearest %0d (%.4f MHz), code gives %.4f MHz", trim, best,
                        macro.f_mhz[best], macro.f_mhz[trim]));
        // Icarus loses a string from a conditional operator, so the runner-up is named by an if
        other = "";
        if (second >= 0)
            other = $sformatf(" or %0d", second);
        $display("case %-24s code %2d  nearest %2d%-6s  f %.4f MHz", case_name, trim, best, other,
                 macro.f_mhz[trim]);
        held = trim;
        repeat (5) @(posedge refclk);
        check(trim == held && done === 1'b1, "DONE or the code did not hold");

        // both clock gates have closed: CLK and REFCLK run at the pins, and no edge passes
        pin_edges = clk_edges;
        logic_edges = gclk_edges;
        ref_edges = rclk_edges;
        repeat (4) @(posedge refclk);
        check(clk_edges - pin_edges > 100 && gclk_edges == logic_edges && rclk_edges == ref_edges,
              $sformatf("after DONE, %0d CLK edges at the pin, %0d inside the logic, %0d of REFCLK inside",
                        clk_edges - pin_edges, gclk_edges - logic_edges, rclk_edges - ref_edges));
    endtask

    // CLK starts 5 to 19 us after EN, or late (after the first window has opened)
    logic clk_late = 1'b0;

    // READY falls for 1 to 40 us, up to 3 us after each code change, as the rail leaves its window
    logic dip_at_change = 1'b0;

    always @(trim)
        if (dip_at_change)
            fork
                begin
                    #(uniform(0.0, 3000.0));
                    ready_dip = 1'b1;
                    #(uniform(1000.0, 40000.0));
                    ready_dip = 1'b0;
                end
            join_none

    task automatic enable();
        macro.start_ns = clk_late ? uniform(65000.0, 600000.0) : uniform(5000.0, 19000.0);
        en = 1'b1;
    endtask

    // the n-th window to open from now, sampled on REFCLK, which opens it
    task automatic window_edge(input int n);
        int seen;
        logic last;
        seen = 0;
        last = dut.window;
        for (int p = 0; p < DONE_PERIODS && seen < n; p++) begin
            @(posedge refclk);
            #1;
            if (dut.window && !last)
                seen++;
            last = dut.window;
        end
        check(seen == n, $sformatf("window %0d never opened", n));
    endtask

    // events: 0 none, 1 EN low at the start, 2 EN low inside window n, 3 RST_N low inside
    // window n, 4 EN low after DONE and a second search, 5 CLK late, 6 READY low inside window n,
    // 7 CLK stopped for 500 us inside window n, 8 CLK stopped inside window n and EN low while it
    // is stopped, 9 READY low at each code change, 10 READY low after DONE, 11 READY high only
    // after n searches' time
    task automatic run_case(input string name, input real step0_pct, input real step62_pct, input real x,
                            input int event_kind, input int n);
        case_name = name;
        make_table(step0_pct, step62_pct, x);
        expected();
        en = 1'b0;
        clk_late = event_kind == 5;
        dip_at_change = event_kind == 9;
        ready_level = event_kind != 11;
        #(uniform(3000.0, 40000.0));
        enable();

        case (event_kind)
            1: begin
                #(uniform(500.0, 50000.0));
                en = 1'b0;
                #(uniform(1000.0, 30000.0));
                enable();
            end
            2: begin
                window_edge(n);
                #(uniform(0.0, WINDOW_US * 1000.0));
                en = 1'b0;
                #(uniform(1000.0, 30000.0));
                enable();
            end
            3: begin
                window_edge(n);
                #(uniform(0.0, WINDOW_US * 1000.0));
                rst_n = 1'b0;
                #(uniform(100.0, 5000.0));
                rst_n = 1'b1;
            end
            6: begin
                window_edge(n);
                #(uniform(0.0, WINDOW_US * 1000.0));
                ready_level = 1'b0;
                #(uniform(1000.0, 30000.0));
                ready_level = 1'b1;
            end
            7: begin
                window_edge(n);
                #(uniform(0.0, WINDOW_US * 1000.0));
                stall_clk(STALL_NS, 1'b0);
            end
            8: begin
                window_edge(n);
                #(uniform(0.0, WINDOW_US * 1000.0));
                stall_clk(uniform(1.5, 3.0) * WINDOW_US * 1000.0, 1'b1);
                #(uniform(1000.0, 30000.0));
                enable();
            end
            11: never_ready(DONE_PERIODS / 3);
            default: ;
        endcase

        wait_done("after EN");
        check_result();
        dip_at_change = 1'b0;

        if (event_kind == 10)
            ready_low_after_done();

        if (event_kind == 4) begin
            en = 1'b0;
            #(uniform(1000.0, 30000.0));
            enable();
            wait_done("after a re-enable");
            check_result();
        end
    endtask

    // READY low after DONE: the code and DONE hold, through the dip and after it
    task automatic ready_low_after_done();
        logic [5:0] held;
        held = trim;
        #(uniform(0.0, REF_NS));
        ready_level = 1'b0;
        repeat (int'(uniform(1.0, 20.0))) begin
            @(posedge refclk);
            #1;
            check(trim == held && done === 1'b1 && busy === 1'b0,
                  $sformatf("READY low after DONE: code %0d (was %0d), done %b, busy %b", trim, held, done, busy));
        end
        ready_level = 1'b1;
        repeat (10) begin
            @(posedge refclk);
            #1;
            check(trim == held && done === 1'b1 && busy === 1'b0,
                  $sformatf("READY back after DONE: code %0d (was %0d), done %b, busy %b", trim, held, done, busy));
        end
    endtask

    // READY never high: no DONE, the code held at the MSB, every output known; then READY rises
    task automatic never_ready(input int periods);
        for (int p = 0; p < periods; p++) begin
            @(posedge refclk);
            #1;
            check((^{trim, done, busy}) !== 1'bx, $sformatf("READY low: unknown output, trim %b, done %b, busy %b",
                                                             trim, done, busy));
            check(done === 1'b0 && (p < 4 || trim == 6'b100000),
                  $sformatf("READY low: code %0d, done %b", trim, done));
        end
        ready_level = 1'b1;
    endtask

    // The logic must wait for the count's handshake while CLK is stopped: the code and DONE hold.
    task automatic stall_clk(input real stop_ns, input bit drop_en);
        logic [5:0] held;
        real t_end;
        held = trim;
        macro.stalled = 1'b1;
        t_end = $realtime + stop_ns;
        while ($realtime < t_end) begin
            @(posedge refclk);
            check(trim == held && done === 1'b0,
                  $sformatf("CLK stopped: code moved from %0d to %0d, done %b", held, trim, done));
        end
        if (drop_en)
            en = 1'b0;
        macro.stalled = 1'b0;
    endtask

    // +quick runs the even steps' cases alone
    bit quick;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        quick = $test$plusargs("quick");
        $display("trim logic bench: seed %0d, REF_CYCLES %0d, window %.2f us, allowance %.1f counts",
                 seed, REF_CYCLES, WINDOW_US, ALLOW_COUNTS);
        fork
            run_refclk();
        join_none

        // reset
        #1;
        rst_n = 1'b0;
        en = 1'b0;
        ready_level = 1'b1;
        #(uniform(100.0, 2000.0));
        rst_n = 1'b1;

        // corner shapes: steps even (tt), falling and rising over the range; k and k+1 nearer
        for (int shape = 0; shape < (quick ? 1 : 3); shape++) begin
            real s0, s62;
            string shape_name;
            s0  = (shape == 0) ? 1.45 : (shape == 1) ? 1.9 : 0.75;
            s62 = (shape == 0) ? 1.45 : (shape == 1) ? 0.75 : 1.9;
            shape_name = (shape == 0) ? "flat" : (shape == 1) ? "falling" : "rising";
            for (int j = 0; j < 4; j++) begin
                int k;
                k = (j == 0) ? 5 : (j == 1) ? 31 : (j == 2) ? 32 : 57;
                run_case($sformatf("%s k=%0d", shape_name, k), s0, s62, k + 0.1, 0, 0);
                run_case($sformatf("%s k+1=%0d", shape_name, k + 1), s0, s62, k + 0.9, 0, 0);
            end
        end

        if (!quick)
            run_other_cases();

        $display("void_windows = %0d", void_windows);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("bench complete");
        $finish;
    end

    task automatic run_other_cases();
        // ends of the range
        run_case("above at code 0", 1.45, 1.45, -0.5, 0, 0);
        run_case("end k=0", 1.45, 1.45, 0.1, 0, 0);
        run_case("end k+1=1", 1.45, 1.45, 0.9, 0, 0);
        run_case("end k=62", 1.45, 1.45, 62.1, 0, 0);
        run_case("end k+1=63", 1.45, 1.45, 62.9, 0, 0);
        run_case("below at code 63", 1.45, 1.45, 63.5, 0, 0);

        // EN and RST_N events
        run_case("EN low at start", 1.45, 1.45, 20.9, 1, 0);
        run_case("EN low in window 1", 1.45, 1.45, 20.9, 2, 1);
        run_case("EN low in window 4", 1.9, 0.75, 40.9, 2, 4);
        run_case("EN low in window 7", 0.75, 1.9, 12.9, 2, 7);
        run_case("RST_N low in window 3", 1.45, 1.45, 20.9, 3, 3);
        run_case("EN low after DONE", 1.45, 1.45, 44.9, 4, 0);
        run_case("CLK late", 1.45, 1.45, 27.9, 5, 0);
        run_case("CLK late, falling", 1.9, 0.75, 3.9, 5, 0);
        run_case("READY low in window 2", 1.45, 1.45, 33.9, 6, 2);
        run_case("READY low in window 7", 1.9, 0.75, 50.1, 6, 7);
        run_case("CLK stopped in window 1", 1.45, 1.45, 20.9, 7, 1);
        run_case("CLK stopped in window 3", 1.45, 1.45, 43.1, 7, 3);
        run_case("CLK stopped in window 7", 1.9, 0.75, 9.9, 7, 7);
        run_case("CLK stopped, EN low", 0.75, 1.9, 40.1, 8, 5);
        run_case("READY low at changes", 1.45, 1.45, 33.9, 9, 0);
        run_case("READY low at changes, k", 1.9, 0.75, 18.1, 9, 0);
        run_case("READY low at changes, 63", 1.45, 1.45, 63.5, 9, 0);
        run_case("READY low at changes, 0", 1.45, 1.45, -0.5, 9, 0);
        run_case("READY low after DONE", 1.45, 1.45, 28.9, 10, 0);
        run_case("READY never high", 1.45, 1.45, 36.1, 11, 1);

        // random shapes, positions and events
        for (int i = 0; i < RANDOM_CASES; i++) begin
            real s0, s62, x;
            int ev;
            s0  = uniform(0.75, 1.9);
            s62 = uniform(0.75, 1.9);
            x   = uniform(4.0, 59.0);
            ev  = i % 12;
            run_case($sformatf("random %0d", i), s0, s62, x, ev, 1 + i % 7);
        end
    endtask

endmodule
