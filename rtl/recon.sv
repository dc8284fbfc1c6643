`timescale 1ns / 1ps

module recon (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [11:0] word,
    input  logic [15:0] ga,
    input  logic [15:0] gb,
    output logic [15:0] held_a,
    output logic [15:0] held_b,
    output logic [9:0]  code,
    output logic        valid
);

    // D, S and P are unsigned with 14 fraction bits, like the radix words
    localparam int FRACTION = 14;
    localparam logic [25:0] ONE = 26'd1 << FRACTION;

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] FIRST   = 4'd1;
    localparam logic [3:0] LAST    = 4'd5;
    localparam logic [3:0] DIVIDE  = 4'd6;
    localparam logic [3:0] RESULT  = 4'd10;
    localparam logic [3:0] PRODUCT = 4'd15;

    // after reset: the words are held, P = ga * gb, then S from the all-ones word
    logic [3:0]  step;
    logic [3:0]  current;
    logic        ones;
    logic [25:0] value;
    logic [25:0] full;
    logic [15:0] pair;
    logic [7:0]  quotient;

    assign current = load ? FIRST : step;

    // two decisions a step: D = D * ga * gb + d(c) * gb + d(c+1), d1 and d2 loaded at the first step
    logic [11:0] bits;
    logic [1:0]  digits;
    logic [25:0] leading;

    assign bits    = ones ? 12'hfff : word;
    assign digits  = (current >= FIRST && current <= LAST) ? 2'(bits >> (4'd10 - 4'd2 * current)) : 2'b00;
    assign leading = (bits[11] ? {10'd0, held_b} : 26'd0) + (bits[10] ? ONE : 26'd0);

    // multiply-add
    logic [25:0] multiplicand;
    logic [15:0] multiplier;
    logic [39:0] product;
    logic [25:0] addend;
    logic [25:0] next;

    always_comb begin
        multiplicand = value;
        multiplier   = pair;
        if (current == PRODUCT) begin
            multiplicand = {10'd0, ga};
            multiplier   = gb;
        end else if (current == FIRST) begin
            multiplicand = leading;
        end
    end

    assign product = 40'(multiplicand) * 40'(multiplier);
    assign addend  = (digits[1] ? {10'd0, held_b} : 26'd0) + (digits[0] ? ONE : 26'd0);
    assign next    = 26'(product >> FRACTION) + addend;

    // restoring division, two quotient bits a step: code = floor(1024 D / S)
    logic [26:0] twice_high;
    logic [26:0] twice_low;
    logic [25:0] rest_high;
    logic [25:0] rest_low;
    logic        bit_high;
    logic        bit_low;

    always_comb begin
        twice_high = {value, 1'b0};
        bit_high   = twice_high >= {1'b0, full};
        rest_high  = 26'(bit_high ? twice_high - {1'b0, full} : twice_high);
        twice_low  = {rest_high, 1'b0};
        bit_low    = twice_low >= {1'b0, full};
        rest_low   = 26'(bit_low ? twice_low - {1'b0, full} : twice_low);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= PRODUCT;
            ones     <= 1'b1;
            value    <= '0;
            full     <= '0;
            pair     <= '0;
            held_a   <= '0;
            held_b   <= '0;
            quotient <= '0;
            code     <= '0;
            valid    <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (current == PRODUCT) begin
                held_a <= ga;
                held_b <= gb;
                pair   <= 16'(next);
                step <= FIRST;
            end else if (current >= FIRST && current < LAST) begin
                value <= next;
                step  <= current + 4'd1;
            end else if (current == LAST && ones) begin
                full <= next + ONE;
                ones <= 1'b0;
                step <= IDLE;
            end else if (current == LAST) begin
                value <= next;
                step  <= DIVIDE;
            end else if (current >= DIVIDE && current < RESULT) begin
                value    <= rest_low;
                quotient <= {quotient[5:0], bit_high, bit_low};
                step     <= current + 4'd1;
            end else if (current == RESULT) begin
                code  <= {quotient, bit_high, bit_low};
                valid <= 1'b1;
                step  <= IDLE;
            end
        end
    end

endmodule
