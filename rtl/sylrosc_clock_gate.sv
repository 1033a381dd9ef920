// sylrosc clock gate
`timescale 1ns / 1ps

module sylrosc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    // the kit's integrated clock-gating cell, so that the flow times its enable
    sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    // latch transparent while CLK is low, so a change of enable never cuts a high phase
    logic open;

    always_latch
        if (!clk)
            open = enable;

    assign gclk = clk & open;
`endif

endmodule
