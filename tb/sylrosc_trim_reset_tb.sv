// sylrosc trim logic reset test
`timescale 1ns / 1ps

module sylrosc_trim_reset_tb;

    localparam real REF_NS = 1.0e9 / 32768.0;
    localparam real CLK_NS = 250.0;

    // {ready, en, rst_n, clk, refclk} and {busy, done, trim}: the d_cosim wrapper's own vectors
    logic [4:0] din = 5'bxxxxx;
    logic [7:0] dout;

    sylrosc_trim_cosim dut (.din(din), .dout(dout));

    integer samples = 0, unknown = 0;
    logic refclk_on = 1'b0, clk_on = 1'b0;

    task automatic sample(input string when);
        int bad;
        bad = 0;
        for (int i = 0; i < 8; i++)
            if (dout[i] !== 1'b0 && dout[i] !== 1'b1)
                bad++;
        samples++;
        unknown += bad;
        if (bad != 0)
            $display("UNKNOWN %0d output bits %s: dout = %b", bad, when, dout);
    endtask

    always begin
        #(REF_NS / 2.0);
        din[0] = refclk_on && din[0] !== 1'b1;
    end

    always begin
        #(CLK_NS / 2.0);
        din[1] = clk_on && din[1] !== 1'b1;
    end

    initial begin
        $display("reset test: outputs sampled after reset, with and without the clocks");

        // RST_N low, everything else unknown
        #1 din[2] = 1'b0;
        #5 sample("in reset, EN and clocks unknown");

        // EN and READY high in reset, clocks still low
        din[4:3] = 2'b11;
        #5 sample("in reset, clocks stopped");

        // released with no clock at all
        din[2] = 1'b1;
        #1000 sample("released, no clock");

        // REFCLK alone: CLK is absent until the macro starts
        refclk_on = 1'b1;
        repeat (40) begin
            #(REF_NS);
            sample("REFCLK alone");
        end

        // both clocks until DONE
        clk_on = 1'b1;
        repeat (120) begin
            #(REF_NS);
            sample("both clocks");
        end
        if (dout[6] !== 1'b1)
            $display("note: no DONE after 120 REFCLK periods");

        // EN low, then RST_N low, with the clocks running
        din[3] = 1'b0;
        #5 sample("EN low");
        din[3] = 1'b1;
        repeat (5) begin
            #(REF_NS);
            sample("EN high again");
        end
        din[4] = 1'b0;
        #5 sample("READY low");
        din[4] = 1'b1;
        repeat (5) begin
            #(REF_NS);
            sample("READY high again");
        end
        din[2] = 1'b0;
        #5 sample("RST_N low");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("test complete");
        $finish;
    end

endmodule
