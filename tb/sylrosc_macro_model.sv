// sylrosc macro's CLK, behavioural
`timescale 1ns / 1ps

module sylrosc_macro_model (
    input  logic       en,
    input  logic       ready,
    input  logic [5:0] trim,
    output logic       clk
);

    real f_mhz [0:63];
    real start_ns  = 12000.0;
    real settle_ns = 10000.0;

    logic [5:0] code = 6'd32;
    logic ring = 1'b0, running = 1'b0, stalled = 1'b0;
    integer epoch = 0, woken = -1;

    initial
        for (int c = 0; c < 64; c++)
            f_mhz[c] = 4.0;

    // the ring follows TRIM once the rail has settled
    always @(trim)
        code <= #(settle_ns) trim;

    // CLK starts start_ns after EN rises and stops as soon as EN falls
    always @(posedge en) begin
        epoch = epoch + 1;
        woken <= #(start_ns) epoch;
    end

    always @(woken)
        if (woken == epoch && en === 1'b1)
            running = 1'b1;

    always @(negedge en)
        running = 1'b0;

    always begin
        wait (running);
        #(500.0 / f_mhz[code]);
        ring = ~ring;
    end

    // READY gates CLK, opening and closing only while it is low
    logic gate_open = 1'b0;

    always @*
        if (!ring)
            gate_open = ready === 1'b1;

    // the bench stops CLK with stalled, as a failing macro would
    assign clk = ring & running & gate_open & !stalled;

endmodule
