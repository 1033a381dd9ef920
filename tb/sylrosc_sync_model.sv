// sylrosc synchroniser model with a random extra cycle
`timescale 1ns / 1ps

// Takes the place of rtl/sylrosc_sync.sv in the trim bench. When its input changes, the first
// flop may resolve late, as a metastable flop can, and pass the change one CLK cycle later.
module sylrosc_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic meta, held;
    integer seed;
    string name;

    // seed from +seed and the instance's own name
    initial begin
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        name = $sformatf("%m");
        for (int i = 0; i < name.len(); i++)
            seed = seed * 31 + name[i];
    end

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= 1'b0;
            held <= 1'b0;
            q    <= 1'b0;
        end else begin
            if (d != meta && !held && $random(seed) % 2 != 0)
                held <= 1'b1;
            else begin
                meta <= d;
                held <= 1'b0;
            end
            q <= meta;
        end

endmodule
