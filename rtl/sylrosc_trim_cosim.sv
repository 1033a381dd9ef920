// sylrosc trim logic for d_cosim
`timescale 1ns / 1ps

// Verilator's vlnggen reorders ports, so the logic sees one input and one output vector.
module sylrosc_trim_cosim #(
    parameter int REF_CYCLES = 8
) (
    input  logic [4:0] din,     // {ready, en, rst_n, clk, refclk}
    output logic [7:0] dout     // {busy, done, trim[5:0]}
);

    sylrosc_trim #(.REF_CYCLES(REF_CYCLES)) logic_core (
        .refclk (din[0]),
        .clk    (din[1]),
        .rst_n  (din[2]),
        .en     (din[3]),
        .ready  (din[4]),
        .trim   (dout[5:0]),
        .done   (dout[6]),
        .busy   (dout[7])
    );

endmodule
