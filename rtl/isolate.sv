`timescale 1ns / 1ps

module isolate (
    input  logic       sleep,
    input  logic [9:0] code_in,
    input  logic       valid_in,
    output logic [9:0] code,
    output logic       valid
);

    assign code  = code_in & {10{!sleep}};
    assign valid = valid_in && !sleep;

endmodule
