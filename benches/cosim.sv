`timescale 1ns / 1ps

// d_cosim wrapper: one input and one output vector (the first node of a bracket is the top bit), and a log line for every finished word
module cosim (
    input  logic [4:0]  pins_in,
    output logic [17:0] pins_out
);

    logic clk, rst_n, start, halt, dec;
    logic samp_in, amp_a, amp_b, sel, busy, valid;
    logic [11:0] raw;

    assign {clk, rst_n, start, halt, dec} = pins_in;
    assign pins_out = {samp_in, amp_a, amp_b, sel, busy, raw, valid};

    seq u_seq (.*);

    always @(negedge clk) begin
        if (rst_n && !halt && u_seq.active && u_seq.cycle == 4'd12)
            $display("kowhai raw %03h at %0t", {u_seq.word, dec}, $time);
    end

endmodule
