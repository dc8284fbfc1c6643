`timescale 1ns / 1ps

module logic_tb;

    localparam realtime PERIOD = 1000.0 / 1.4;
    localparam realtime APPLIED = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic        start = 1'b0;
    logic        dec = 1'b0;
    logic [15:0] ga = 16'd31949;
    logic [15:0] gb = 16'd31949;
    logic        samp_in, amp_a, amp_b, sel, busy, valid;
    logic [11:0] raw;
    logic [9:0]  code;
    logic        sleep;
    logic        lrst_n;

    adc_logic u_logic (.*, .rst_n(lrst_n));

    logic_wake u_wake (.clk, .pd, .busy, .rst_n, .sleep, .lrst_n);

    always #(PERIOD / 2.0) clk = !clk;

    integer   cases;
    integer   log;
    string    name;
    string    command;
    integer   first;
    integer   second;
    integer   third;
    integer   cycle;
    realtime  captured = -1.0;
    realtime  sampled = -1.0;
    realtime  raised;
    logic     idle = 1'b1;

    // every posedge: sleep holds the outputs, and a code names its latency in clock periods
    always @(posedge clk) begin
        if (sleep && (valid || code != 10'd0))
            $fdisplay(log, "fail held %03h %0d at %0t", code, valid, $time);
        if (valid)
            $fdisplay(log, "code %03h %0d %0d", raw, code, $rtoi(($realtime - captured) / PERIOD));
    end

    // one conversion of the decisions in word, cut by pd at cycle cut for length periods when cut > 0
    task automatic convert(input logic [11:0] word, input integer cut, input integer length);
        raised = $realtime;
        start = 1'b1;
        do @(posedge clk); while (!samp_in);
        if (idle && $rtoi(($realtime - raised) / PERIOD + 0.5) > 2)
            $fdisplay(log, "fail start late at %0t", $time);
        if (!idle && $rtoi(($realtime - sampled) / PERIOD + 0.5) != 14)
            $fdisplay(log, "fail start not back to back at %0t", $time);
        sampled = $realtime;
        start = 1'b0;
        idle = 1'b0;
        if (amp_a || amp_b || sel)
            $fdisplay(log, "fail mode in cycle 0 at %0t", $time);

        for (cycle = 1; cycle <= 12; cycle++) begin
            @(posedge clk);
            if (samp_in || amp_a != (cycle % 2 == 1 && cycle <= 11) || amp_b != (cycle % 2 == 0 && cycle <= 10)
                || sel != (cycle == 1))
                $fdisplay(log, "fail mode in cycle %0d at %0t", cycle, $time);
            if (cycle == cut) begin
                #(30.0);
                pd = 1'b1;
                repeat (length) @(posedge clk);
                #(30.0);
                pd = 1'b0;
                idle = 1'b1;
                wait (lrst_n);
                return;
            end
            #(APPLIED);
            dec = word[12 - cycle];
        end
        @(negedge clk);
        captured = $realtime;
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", name))
            $fatal(1, "logic_tb: +cases=FILE is required");
        cases = $fopen(name, "r");
        if (cases == 0)
            $fatal(1, "logic_tb: cannot read %s", name);
        if (!$value$plusargs("log=%s", name))
            $fatal(1, "logic_tb: +log=FILE is required");
        log = $fopen(name, "w");

        while ($fscanf(cases, "%s", command) == 1) begin
            if (command == "#") begin
                void'($fgets(command, cases));
            end else if (command == "reset") begin
                if ($fscanf(cases, "%d %d", first, second) != 2)
                    $fatal(1, "logic_tb: garbled reset line");
                // the last word's code comes before busy falls
                do @(posedge clk); while (busy);
                ga = first[15:0];
                gb = second[15:0];
                rst_n = 1'b0;
                repeat (2) @(posedge clk);
                #(30.0);
                rst_n = 1'b1;
                wait (lrst_n);
                idle = 1'b1;
                $fdisplay(log, "reset %0d %0d", first, second);
            end else if (command == "pins") begin
                if ($fscanf(cases, "%d %d", first, second) != 2)
                    $fatal(1, "logic_tb: garbled pins line");
                ga = first[15:0];
                gb = second[15:0];
            end else if (command == "sleep") begin
                // pd rises after the last word is captured, before its code is due
                if ($fscanf(cases, "%d %d %d", first, second, third) != 3)
                    $fatal(1, "logic_tb: garbled sleep line");
                @(posedge clk);
                #(30.0);
                pd = 1'b1;
                repeat (third) @(posedge clk);
                if (!sleep || lrst_n)
                    $fdisplay(log, "fail no sleep or no logic reset at %0t", $time);
                ga = first[15:0];
                gb = second[15:0];
                #(30.0);
                pd = 1'b0;
                wait (lrst_n);
                idle = 1'b1;
            end else if (command == "word") begin
                if ($fscanf(cases, "%h %d", first, second) != 2)
                    $fatal(1, "logic_tb: garbled word line");
                convert(first[11:0], 0, 0);
            end else if (command == "cut") begin
                if ($fscanf(cases, "%h %d %d", first, second, third) != 3)
                    $fatal(1, "logic_tb: garbled cut line");
                convert(first[11:0], second, third);
            end else if (command == "idle") begin
                if ($fscanf(cases, "%d", first) != 1)
                    $fatal(1, "logic_tb: garbled idle line");
                repeat (first) @(posedge clk);
                idle = 1'b1;
            end else begin
                $fatal(1, "logic_tb: unknown command %s", command);
            end
        end

        repeat (16) @(posedge clk);
        $fdisplay(log, "end");
        $fclose(log);
        $finish;
    end

endmodule
