`timescale 1ns / 1ps

module clkgen #(
    parameter realtime DEADLINE = 15.0,
    parameter realtime APPLY    = 20.0
) (
    input  logic clk,
    input  logic pd,
    input  logic busy,
    input  logic cmp,
    output logic dec,
    output logic sleep
);

    logic taken;

    initial begin
        taken = 1'b0;
        dec   = 1'b0;
        sleep = 1'b0;
    end

    // sleep latch: set once pd is high and the logic is idle, cleared when pd falls
    always @(pd or busy)
        sleep = pd && (!busy || sleep);

    // decision latch: the value at the deadline is the one applied and recorded
    always @(posedge clk) begin
        #(DEADLINE);
        taken = cmp;
        #(APPLY - DEADLINE);
        dec = taken;
    end

endmodule
