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

    localparam int PERIOD_BITS = $clog2(REF_CYCLES + 1);

    localparam logic [5:0] START_CODE = 6'b100000;

    localparam logic [1:0] SETTLE = 2'd0;
    localparam logic [1:0] OPEN   = 2'd1;
    localparam logic [1:0] SHUT   = 2'd2;
    localparam logic [1:0] FINISH = 2'd3;

    // reset by RST_N, EN or READY low at once, released in each clock's own domain
    logic arst_n, ref_rst_n, clk_rst_n;
    assign arst_n = rst_n & en & ready;

    // CLK stops inside the logic two edges after DONE, and runs again from any reset.
    logic gclk, done_clk;
    sylrosc_clock_gate clk_gate (.clk(clk), .enable(!done_clk), .gclk(gclk));
    sylrosc_sync done_sync (.clk(gclk), .rst_n(clk_rst_n), .d(done), .q(done_clk));

    sylrosc_sync ref_reset (.clk(refclk), .rst_n(arst_n), .d(1'b1), .q(ref_rst_n));
    sylrosc_sync clk_reset (.clk(gclk),   .rst_n(arst_n), .d(1'b1), .q(clk_rst_n));

    // window and handshake across the two domains
    logic window, window_clk, window_last;
    logic ack, ack_ref, ack_seen;
    logic [COUNT_BITS-1:0] count;

    sylrosc_sync window_sync (.clk(gclk),   .rst_n(clk_rst_n), .d(window), .q(window_clk));
    sylrosc_sync ack_sync    (.clk(refclk), .rst_n(ref_rst_n), .d(ack),    .q(ack_ref));

    // CLK runs once its own reset has been released
    logic clk_alive;
    sylrosc_sync alive_sync  (.clk(refclk), .rst_n(ref_rst_n), .d(clk_rst_n), .q(clk_alive));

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
    logic [1:0]             state;
    logic [2:0]             step;
    logic [5:0]             code;
    logic [COUNT_BITS-1:0]  count_k;
    logic                   have_k;
    logic [PERIOD_BITS-1:0] periods;

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] c);
        distance = (c > TARGET_COUNT) ? c - TARGET_COUNT : TARGET_COUNT - c;
    endfunction

    logic       keep;
    logic [5:0] bit_mask, k_next;
    assign keep     = count <= TARGET_COUNT;
    assign bit_mask = START_CODE >> step;
    assign k_next   = keep ? trim : code;

    always_ff @(posedge refclk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state    <= SETTLE;
            step     <= 3'd0;
            code     <= 6'd0;
            trim     <= START_CODE;
            count_k  <= '0;
            have_k   <= 1'b0;
            periods  <= '0;
            window   <= 1'b0;
            ack_seen <= 1'b0;
            done     <= 1'b0;
            busy     <= 1'b0;
        end else begin
            case (state)
                // Open no window before CLK runs: one opened earlier would be counted short.
                SETTLE: begin
                    busy     <= 1'b1;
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

                SHUT: if (ack_ref != ack_seen) begin
                    ack_seen <= ack_ref;
                    state    <= SETTLE;

                    // trial of bit 5 - step: keep it if f <= 4.00 MHz
                    if (step <= 3'd5) begin
                        code <= k_next;
                        if (keep) begin
                            count_k <= count;
                            have_k  <= 1'b1;
                        end
                        if (step != 3'd5) begin
                            trim <= k_next | (bit_mask >> 1);
                            step <= step + 1'b1;
                        end else if (k_next == 6'd63) begin
                            state <= FINISH;
                            trim  <= k_next;
                            done  <= 1'b1;
                            busy  <= 1'b0;
                        end else if (!have_k && !keep) begin
                            // no trial was kept, so code 0 was never counted
                            trim <= k_next;
                            step <= 3'd6;
                        end else begin
                            trim <= k_next + 1'b1;
                            step <= 3'd7;
                        end
                    end

                    // count code k itself
                    else if (step == 3'd6) begin
                        count_k <= count;
                        trim    <= code + 1'b1;
                        step    <= 3'd7;
                    end

                    // code k+1: keep the nearer, k on a tie
                    else begin
                        trim  <= (distance(count) < distance(count_k)) ? code + 1'b1 : code;
                        state <= FINISH;
                        done  <= 1'b1;
                        busy  <= 1'b0;
                    end
                end

                default: ;
            endcase
        end

endmodule
