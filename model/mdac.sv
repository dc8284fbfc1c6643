`timescale 1ns / 1ps

module mdac #(
    parameter realtime APPLY = 25.0
) (
    input  logic clk,
    input  logic samp_in,
    input  logic amp_a,
    input  logic amp_b,
    input  logic dec,
    input  real  vin,
    input  real  gain_a,
    input  real  gain_b,
    input  real  dac_a,
    input  real  dac_b,
    input  real  offset_a,
    input  real  offset_b,
    input  real  eps_a,
    input  real  eps_b,
    input  real  vref,
    output real  residue
);

    // charge held by each bank, and the mode of the cycle that just ended
    real  held_a;
    real  held_b;
    logic was_sample;
    logic was_a;
    logic was_b;

    initial begin
        held_a     = 0.0;
        held_b     = 0.0;
        residue    = 0.0;
        was_sample = 1'b0;
        was_a      = 1'b0;
        was_b      = 1'b0;
    end

    function automatic real amplify(input real held, input real gain, input real dac, input real offset,
                                    input real eps, input real start, input logic decision);
        real target;
        target = gain * (held + offset) - dac * (decision ? 1.0 : -1.0) * vref;
        return target + eps * (start - target);
    endfunction

    // top plates open at the rising edge: bank A keeps vin after a sample cycle, and the bank that sampled
    // the output keeps the residue
    always @(posedge clk) begin
        if (was_sample)
            held_a = vin;
        else if (was_a)
            held_b = residue;
        else if (was_b)
            held_a = residue;
        was_sample = samp_in;
        was_a      = amp_a;
        was_b      = amp_b;

        // the amplifying bank closes after clkgen has applied the decision
        #(APPLY);
        if (amp_a)
            residue = amplify(held_a, gain_a, dac_a, offset_a, eps_a, residue, dec);
        else if (amp_b)
            residue = amplify(held_b, gain_b, dac_b, offset_b, eps_b, residue, dec);
        else
            residue = 0.0;
    end

endmodule
