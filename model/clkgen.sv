`timescale 1ns / 1ps

module clkgen #(
    parameter realtime DEADLINE = 15.0,
    parameter realtime APPLY    = 20.0
) (
    input  logic clk,
    input  logic cmp,
    output logic dec
);

    logic taken;

    initial begin
        taken = 1'b0;
        dec   = 1'b0;
    end

    // decision latch: the value at the deadline is the one applied and recorded
    always @(posedge clk) begin
        #(DEADLINE);
        taken = cmp;
        #(APPLY - DEADLINE);
        dec = taken;
    end

endmodule
