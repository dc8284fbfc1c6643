`timescale 1ns / 1ps

module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        halt,
    input  logic        dec,
    output logic        samp_in,
    output logic        amp_a,
    output logic        amp_b,
    output logic        sel,
    output logic        busy,
    output logic [11:0] raw,
    output logic        valid
);

    localparam int LAST = 13;
    localparam int TAIL = 13;

    // mode for the next cycle is decided here and takes effect at the rising edge
    logic [3:0]  cycle;
    logic        active;
    logic [3:0]  tail;
    logic [10:0] word;

    logic [3:0] next_cycle;
    logic       next_active;

    always_comb begin
        next_active = active;
        next_cycle  = cycle;
        if (halt) begin
            next_active = 1'b0;
            next_cycle  = 4'd0;
        end else if (active && cycle != LAST[3:0]) begin
            next_cycle = cycle + 4'd1;
        end else if (start) begin
            next_active = 1'b1;
            next_cycle  = 4'd0;
        end else begin
            next_active = 1'b0;
            next_cycle  = 4'd0;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= 4'd0;
            active  <= 1'b0;
            samp_in <= 1'b0;
            amp_a   <= 1'b0;
            amp_b   <= 1'b0;
            sel     <= 1'b0;
        end else begin
            cycle   <= next_cycle;
            active  <= next_active;
            samp_in <= next_active && next_cycle == 4'd0;
            amp_a   <= next_active && next_cycle[0] && next_cycle <= 4'd11;
            amp_b   <= next_active && !next_cycle[0] && next_cycle >= 4'd2 && next_cycle <= 4'd10;
            sel     <= next_active && next_cycle == 4'd1;
        end
    end

    // decision capture: d(c) was applied at the rising edge that opened cycle c;
    // valid is high for the one cycle after a new word
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word  <= '0;
            raw   <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (active && !halt && cycle >= 4'd1 && cycle <= 4'd12) begin
                word <= {word[9:0], dec};
                if (cycle == 4'd12) begin
                    raw   <= {word, dec};
                    valid <= 1'b1;
                end
            end
        end
    end

    // a word cut short by power-down is dropped; a finished one is reconstructed for TAIL cycles,
    // and busy stays high one cycle past the result so the rail outlives it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail <= '0;
        end else if (active && !halt && cycle == 4'd12) begin
            tail <= TAIL[3:0];
        end else if (tail != 4'd0) begin
            tail <= tail - 4'd1;
        end
    end

    assign busy = active || tail != 4'd0;

endmodule
