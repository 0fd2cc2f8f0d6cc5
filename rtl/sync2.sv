// two-flop synchroniser, doc/crossings.md
`timescale 1ns/1ps

module sync2 (
    input  logic clk,
    input  logic rst_n,   // asynchronous, active low
    input  logic d,       // asynchronous level
    output logic q        // d, two clk edges later
);
    logic s1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= 1'b0;
            q  <= 1'b0;
        end else begin
            s1 <= d;
            q  <= s1;
        end
    end
endmodule
