`timescale 1ns / 1ps

module correct (
    input  logic [11:0] raw,
    input  logic [15:0] ga,
    input  logic [15:0] gb,
    output logic [11:0] word
);

    // n0 from the radix a quarter of the way from the smaller word to the larger, m = blend / 2^16; it is
    // 4 and steps up at each of three blends, where m^k (2 - m) <= 1 for k = 4, 5 and 6, so it saturates at 7
    logic [15:0] smaller;
    logic [15:0] larger;
    logic [17:0] blend;
    logic [2:0]  run_length;

    assign smaller = (ga < gb) ? ga : gb;
    assign larger  = (ga < gb) ? gb : ga;
    assign blend   = 18'(smaller) * 18'd3 + 18'(larger);
    assign run_length = 3'd4 + {2'b0, blend >= 18'd126325} + {2'b0, blend >= 18'd128841}
                      + {2'b0, blend >= 18'd129997};

    // runs of run_length ones and zeros
    logic [11:0] ones;
    logic [11:0] zeros;

    always_comb begin
        ones  = raw;
        zeros = ~raw;
        for (int shift = 1; shift < 7; shift++) begin
            if (shift < int'(run_length)) begin
                ones  = ones & (raw >> shift);
                zeros = zeros & (~raw >> shift);
            end
        end
    end

    // a word with both runs keeps its value
    always_comb begin
        if (|ones && !(|zeros))
            word = raw - 12'd1;
        else if (|zeros && !(|ones))
            word = raw + 12'd1;
        else
            word = raw;
    end

endmodule
