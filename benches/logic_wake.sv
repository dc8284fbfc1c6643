`timescale 1ns / 1ps

// clkgen's always-on part as the logic sees it: the sleep latch, and the logic reset released at the second
// rising edge after pd falls
module logic_wake (
    input  logic clk,
    input  logic pd,
    input  logic busy,
    input  logic rst_n,
    output logic sleep,
    output logic lrst_n
);

    logic [1:0] wake = 2'b00;

    initial begin
        sleep  = 1'b0;
        lrst_n = 1'b0;
    end

    always @(pd or busy)
        sleep = pd && (!busy || sleep);

    always @(posedge clk or posedge pd or negedge rst_n)
        if (pd || !rst_n)
            wake <= 2'b00;
        else
            wake <= {wake[0], 1'b1};

    always @(sleep or rst_n or wake[1])
        lrst_n = !sleep && rst_n && (wake[1] || lrst_n);

endmodule
