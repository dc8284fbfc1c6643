`timescale 1ns / 1ps

module logic_reset;

    localparam realtime PERIOD = 1000.0 / 1.4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        start = 1'b0;
    logic        dec = 1'b0;
    logic [15:0] ga = 16'd31949;
    logic [15:0] gb = 16'd31867;
    logic        samp_in, amp_a, amp_b, sel, busy, valid;
    logic [11:0] raw;
    logic [9:0]  code;
    logic        sleep;
    logic        lrst_n;

    adc_logic u_logic (.*, .rst_n(lrst_n));

    logic_wake u_wake (.clk, .pd, .busy, .rst_n, .sleep, .lrst_n);

    always #(PERIOD / 2.0) clk = !clk;

    integer unknown = 0;
    integer checks = 0;
    integer seed = 5;
    logic   checking = 1'b0;
    logic [26:0] outputs;

    assign outputs = {samp_in, amp_a, amp_b, sel, busy, raw, code, valid};

    // every bit of every output, at both clock edges, from the first edge in reset
    always @(clk) begin
        if (checking) begin
            checks = checks + 1;
            for (int index = 0; index < 27; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    unknown = unknown + 1;
        end
    end

    // reset is asserted at power-up, before the first clock edge
    initial begin
        #(1.0);
        rst_n = 1'b0;
        #(PERIOD / 4.0);
        checking = 1'b1;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // two conversions, a power-down in the third, and one after it
        start = 1'b1;
        repeat (30) begin
            @(posedge clk);
            #(20.0);
            dec = 1'($random(seed));
        end
        pd = 1'b1;
        repeat (20) @(posedge clk);
        pd = 1'b0;
        repeat (30) begin
            @(posedge clk);
            #(20.0);
            dec = 1'($random(seed));
        end
        start = 1'b0;
        repeat (20) @(posedge clk);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
