// sylrosc trim logic
`timescale 1ns / 1ps

module sylrosc_trim #(
    parameter int REF_CYCLES = 8
) (
    input  logic       refclk,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       ready,
    output logic [5:0] trim,
    output logic       done,
    output logic       busy
);

    // CLK counts in a window at 4.00 MHz against 32.768 kHz, rounded
    localparam int TARGET = (REF_CYCLES * 4_000_000 + 16_384) / 32_768;
    localparam int COUNT_BITS = ($clog2(4 * TARGET) > 12) ? $clog2(4 * TARGET) : 12;
    localparam logic [COUNT_BITS-1:0] TARGET_COUNT = TARGET[COUNT_BITS-1:0];
    localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

    // Wait one whole REFCLK period (30.5 us) after each code change for the rail to settle. After
    // EN rises, the release synchroniser adds one more, so the first window opens at least 61 us
    // later, past the macro's 20 us start.
    localparam int SETTLE_CYCLES = 1;

    // The acknowledge is seen 3 or 4 REFCLK periods after the window shuts. One that has not come
    // by the fifth means CLK stopped inside the window, so its count is void.
    localparam int ACK_PERIODS = 5;

    localparam int PERIOD_BITS = $clog2((REF_CYCLES > ACK_PERIODS ? REF_CYCLES : ACK_PERIODS) + 1);

    localparam logic [5:0] START_CODE = 6'b100000;

    localparam logic [2:0] START  = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] OPEN   = 3'd2;
    localparam logic [2:0] SHUT   = 3'd3;
    localparam logic [2:0] VOID   = 3'd4;
    localparam logic [2:0] FINISH = 3'd5;

    // RST_N and EN reset at once, released in each clock's own domain
    logic arst_n, ref_rst_n, clk_rst_n, flush;
    assign arst_n = rst_n & en;

    // REFCLK stops inside the logic the period after DONE. Any reset clears DONE at once, which
    // opens the gate, so the reset synchroniser can sit behind it too.
    logic rclk;
    sylrosc_clock_gate ref_gate (.clk(refclk), .enable(!done), .gclk(rclk));

    sylrosc_sync ref_reset (.clk(rclk), .rst_n(arst_n), .d(1'b1), .q(ref_rst_n));

    // CLK stops inside the logic two edges after DONE, and runs again from any reset.
    logic gclk, done_clk;
    sylrosc_clock_gate clk_gate (.clk(clk), .enable(!done_clk), .gclk(gclk));
    sylrosc_sync done_sync (.clk(gclk), .rst_n(clk_rst_n), .d(done), .q(done_clk));

    // A void window holds the CLK domain in reset (flush), which clears its count and handshake.
    logic clk_arst_n;
    assign clk_arst_n = arst_n & !flush;
    sylrosc_sync clk_reset (.clk(gclk), .rst_n(clk_arst_n), .d(1'b1), .q(clk_rst_n));

    // READY low clears its synchroniser at once, so a dip shorter than a REFCLK period is still
    // seen, and it reaches the state machine before the acknowledge of the window it spoiled.
    logic ready_sync, ready_ref;
    sylrosc_sync ready_catch (.clk(rclk), .rst_n(ref_rst_n & ready), .d(1'b1), .q(ready_sync));

    always_ff @(posedge rclk or negedge ref_rst_n)
        if (!ref_rst_n)
            ready_ref <= 1'b0;
        else
            ready_ref <= ready_sync;

    // window and handshake across the two domains
    logic window, window_clk, window_last;
    logic ack, ack_ref, ack_seen;
    logic [COUNT_BITS-1:0] count;

    sylrosc_sync window_sync (.clk(gclk),   .rst_n(clk_rst_n), .d(window), .q(window_clk));
    sylrosc_sync ack_sync    (.clk(rclk),   .rst_n(ref_rst_n), .d(ack),    .q(ack_ref));

    // CLK runs once its own reset has been released
    logic clk_alive;
    sylrosc_sync alive_sync  (.clk(rclk),   .rst_n(ref_rst_n), .d(clk_rst_n), .q(clk_alive));

    // CLK domain: saturating count while the window is open
    always_ff @(posedge gclk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            window_last <= 1'b0;
            count       <= '0;
            ack         <= 1'b0;
        end else begin
            window_last <= window_clk;
            if (window_clk && !window_last)
                count <= 1;
            else if (window_clk && count != COUNT_MAX)
                count <= count + 1'b1;

            // The count holds from the edge that sees the window shut, so the toggle sent on that
            // edge tells the REFCLK domain that every bit is static and safe to read.
            if (!window_clk && window_last)
                ack <= ~ack;
        end

    // REFCLK domain: successive approximation, then the nearer of k and k+1
    logic [2:0]             step, step_next;
    logic [COUNT_BITS-1:0]  count_k;
    logic                   have_k;
    logic [PERIOD_BITS-1:0] periods;

    // Keep the state binary: synthesis would recode it one-hot, three flops more in the idle current.
    (* fsm_encoding = "none" *) logic [2:0] state;

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] c);
        distance = (c > TARGET_COUNT) ? c - TARGET_COUNT : TARGET_COUNT - c;
    endfunction

    // Code k, the search's best so far, is TRIM less the trial bit in steps 0-5, TRIM itself in
    // step 6 and TRIM - 1 in step 7, so it needs no register of its own.
    logic       keep, ack_event, trim_load, finish;
    logic [5:0] bit_mask, code, k_next, trim_next;
    assign keep      = count <= TARGET_COUNT;
    assign bit_mask  = START_CODE >> step;
    assign code      = (step <= 3'd5) ? trim & ~bit_mask : (step == 3'd6) ? trim : trim - 1'b1;
    assign k_next    = keep ? trim : code;
    assign ack_event = ack_ref != ack_seen;

    // next code, on a search's start and on each acknowledged window
    always_comb begin
        trim_load = 1'b0;
        trim_next = trim;
        step_next = step;
        finish    = 1'b0;
        if (state == START) begin
            trim_load = 1'b1;
            trim_next = START_CODE;
        end else if (state == SHUT && ready_ref && ack_event) begin
            trim_load = 1'b1;

            // trial of bit 5 - step: keep it if f <= 4.00 MHz
            if (step <= 3'd5) begin
                if (step != 3'd5) begin
                    trim_next = k_next | (bit_mask >> 1);
                    step_next = step + 1'b1;
                end else if (k_next == 6'd63) begin
                    trim_next = k_next;
                    finish    = 1'b1;
                end else if (!have_k && !keep) begin
                    // no trial was kept, so code 0 was never counted
                    trim_next = k_next;
                    step_next = 3'd6;
                end else begin
                    trim_next = k_next + 1'b1;
                    step_next = 3'd7;
                end
            end

            // count code k itself
            else if (step == 3'd6) begin
                trim_next = code + 1'b1;
                step_next = 3'd7;
            end

            // code k+1: keep the nearer, k on a tie
            else begin
                trim_next = (distance(count) < distance(count_k)) ? code + 1'b1 : code;
                finish    = 1'b1;
            end
        end
    end

    // TRIM is reset by RST_N alone: EN low keeps it, and a search loads the MSB as it starts.
    always_ff @(posedge rclk or negedge rst_n)
        if (!rst_n)
            trim <= START_CODE;
        else if (trim_load && ref_rst_n)
            trim <= trim_next;

    always_ff @(posedge rclk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state    <= START;
            step     <= 3'd0;
            count_k  <= '0;
            have_k   <= 1'b0;
            periods  <= '0;
            window   <= 1'b0;
            ack_seen <= 1'b0;
            flush    <= 1'b0;
            done     <= 1'b0;
            busy     <= 1'b0;
        end else begin
            // READY low voids the step in progress, and flushes a window already opened
            if (!ready_ref && (state == SETTLE || state == OPEN || state == SHUT)) begin
                flush   <= state != SETTLE;
                window  <= 1'b0;
                periods <= '0;
                state   <= VOID;
            end else case (state)
                START: begin
                    busy  <= 1'b1;
                    state <= SETTLE;
                end

                // Open no window before CLK runs: one opened earlier would be counted short.
                SETTLE: begin
                    ack_seen <= ack_ref;
                    if (periods != SETTLE_CYCLES - 1)
                        periods <= periods + 1'b1;
                    else if (clk_alive) begin
                        periods <= '0;
                        window  <= 1'b1;
                        state   <= OPEN;
                    end
                end

                OPEN: begin
                    ack_seen <= ack_ref;
                    periods  <= periods + 1'b1;
                    if (periods == REF_CYCLES - 1) begin
                        periods <= '0;
                        window  <= 1'b0;
                        state   <= SHUT;
                    end
                end

                SHUT: if (ack_event) begin
                    ack_seen <= ack_ref;
                    periods  <= '0;
                    step     <= step_next;
                    if (step <= 3'd5 && keep) begin
                        count_k <= count;
                        have_k  <= 1'b1;
                    end else if (step == 3'd6)
                        count_k <= count;
                    if (finish) begin
                        state <= FINISH;
                        done  <= 1'b1;
                        busy  <= 1'b0;
                    end else
                        state <= SETTLE;
                end

                // no acknowledge in time: CLK stopped inside the window
                else if (periods == ACK_PERIODS - 1) begin
                    flush   <= 1'b1;
                    periods <= '0;
                    state   <= VOID;
                end else
                    periods <= periods + 1'b1;

                // Leave once READY is back and a flushed CLK domain has been seen in reset, so
                // that the next window waits for CLK to run again.
                VOID: if (ready_ref && !(flush && clk_alive)) begin
                    flush <= 1'b0;
                    state <= SETTLE;
                end

                default: ;
            endcase
        end

endmodule
