`timescale 1ns / 1ps

// the file keeps the block's name, which SystemVerilog reserves as a keyword
/* verilator lint_off DECLFILENAME */
module adc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        sleep,
    input  logic        start,
    input  logic        dec,
    input  logic [15:0] ga,
    input  logic [15:0] gb,
    output logic        samp_in,
    output logic        amp_a,
    output logic        amp_b,
    output logic        sel,
    output logic        busy,
    output logic [11:0] raw,
    output logic [9:0]  code,
    output logic        valid
);

    logic        ready;
    logic [11:0] word;
    logic [9:0]  result;
    logic        done;
    logic [15:0] held_a;
    logic [15:0] held_b;

    seq u_seq (
        .clk, .rst_n, .start, .halt(pd), .dec,
        .samp_in, .amp_a, .amp_b, .sel, .busy, .raw, .valid(ready)
    );

    correct u_correct (.raw, .ga(held_a), .gb(held_b), .word);

    recon u_recon (
        .clk, .rst_n, .load(ready), .word, .ga, .gb, .held_a, .held_b,
        .code(result), .valid(done)
    );

    // placed on the always-on rail; sleep, not pd, so that a code due after pd rises still comes out
    isolate u_isolate (.sleep, .code_in(result), .valid_in(done), .code, .valid);

endmodule
/* verilator lint_on DECLFILENAME */
