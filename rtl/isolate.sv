`timescale 1ns / 1ps

module isolate (
    input  logic       pd,
    input  logic [9:0] code_in,
    input  logic       valid_in,
    output logic [9:0] code,
    output logic       valid
);

    assign code  = code_in & {10{!pd}};
    assign valid = valid_in && !pd;

endmodule
