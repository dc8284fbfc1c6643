`timescale 1ns / 1ps

module correct (
    input  logic [11:0] raw,
    input  logic [15:0] ga,
    input  logic [15:0] gb,
    output logic [11:0] word
);

    // n0 from the mean radix m = (ga + gb) / 2^15: a run of k stops being monotonic once
    // m^k (2 - m) <= 1, which happens at these sums for k = 2 to 6, so n0 saturates at 7
    logic [16:0] sum;
    logic [2:0]  run_length;

    assign sum = {1'b0, ga} + {1'b0, gb};
    assign run_length = 3'd2 + {2'b0, sum >= 17'd53020} + {2'b0, sum >= 17'd60270}
                      + {2'b0, sum >= 17'd63163} + {2'b0, sum >= 17'd64421} + {2'b0, sum >= 17'd64999};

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
