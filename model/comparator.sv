`timescale 1ns / 1ps

module comparator #(
    parameter realtime DECIDE = 5.0,
    parameter realtime LATE   = 40.0
) (
    input  logic clk,
    input  logic samp_in,
    input  logic amp_a,
    input  logic amp_b,
    input  logic sel,
    input  real  vin,
    input  real  residue,
    input  real  offset_in,
    input  real  offset_residue,
    input  real  window,
    output logic out
);

    real  level;
    real  threshold;
    logic armed;

    initial begin
        out   = 1'b0;
        armed = 1'b0;
    end

    // the input path takes d1, the residue path every later decision; an overdrive inside the window is
    // still unresolved at the deadline, so the latch keeps its last state until the late flip
    always @(posedge clk) begin
        if (armed) begin
            level     = sel ? vin : residue;
            threshold = sel ? offset_in : offset_residue;
            if ((level - threshold < window) && (threshold - level < window)) begin
                #(LATE);
                out = level >= threshold;
            end else begin
                #(DECIDE);
                out = level >= threshold;
            end
        end
    end

    // strobed at the end of a sample or amplify cycle only
    always @(posedge clk) armed <= samp_in || amp_a || amp_b;

endmodule
