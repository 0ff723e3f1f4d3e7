// ----------------------------------------------------------------------------
// search_reset.sv : reset and unknown-output test of the search
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module search_reset;

    localparam real        PERIOD  = 1000.0;
    localparam int         TIMEOUT = 2000;
    localparam logic [6:0] PATTERN = 7'b1011001;

    logic       clk      = 1'b0;
    logic       rst_n;
    logic       decision;
    logic       overload;
    logic [4:0] code;
    logic       fast;
    logic       cmp_enable;
    logic       done;
    logic       hold;

    logic       driving         = 1'b0;
    logic       watching        = 1'b0;
    int         step            = 0;
    int         unknown_outputs = 0;
    int         wrong_values    = 0;

    search dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .decision   (decision),
        .overload   (overload),
        .code       (code),
        .fast       (fast),
        .cmp_enable (cmp_enable),
        .done       (done),
        .hold       (hold)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check_known(input string where);
        logic [8:0] outputs;
        outputs = {code, fast, cmp_enable, done, hold};
        for (int index = 0; index < 9; index++)
            if ($isunknown(outputs[index])) unknown_outputs++;
        if ($isunknown(outputs))
            $display("unknown output %s at %0t ns: code %b fast %b cmp_enable %b done %b hold %b",
                     where, $time, code, fast, cmp_enable, done, hold);
    endtask

    // An unknown bit is counted once, by check_known, and not again here.
    task automatic check_reset(input string where);
        check_known(where);
        if (!$isunknown(code) && code != 5'd0) begin
            wrong_values++;
            $display("code %b after reset %s, expected 00000", code, where);
        end
        if (!$isunknown(fast) && fast != 1'b1) begin
            wrong_values++;
            $display("fast %b after reset %s, expected 1", fast, where);
        end
        if (!$isunknown(cmp_enable) && cmp_enable != 1'b0) begin
            wrong_values++;
            $display("cmp_enable %b after reset %s, expected 0", cmp_enable, where);
        end
        if (!$isunknown(done) && done != 1'b0) begin
            wrong_values++;
            $display("done %b after reset %s, expected 0", done, where);
        end
        if (!$isunknown(hold) && hold != 1'b0) begin
            wrong_values++;
            $display("hold %b after reset %s, expected 0", hold, where);
        end
    endtask

    always @(negedge clk)
        if (watching) check_known("while running");

    // ------------------------------------------------------------------------
    // Comparator decision
    // ------------------------------------------------------------------------
    // The comparator changes its output on the falling edge, half a period
    // ahead of the rising edge that samples it.
    always @(negedge clk)
        if (driving) begin
            decision <= PATTERN[step % 7];
            step++;
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Reset is asserted and released a quarter period after a rising edge,
    // clear of both edges, as an asynchronous source would do.
    task automatic assert_reset(input string where);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset({where, ", before a clock edge"});
        cycles(3);
        #(PERIOD / 4);
        check_reset(where);
    endtask

    initial begin
        // Power-up, the comparator and detector outputs unknown
        decision = 1'bx;
        overload = 1'bx;
        rst_n    = 1'b0;
        cycles(3);
        #(PERIOD / 4);
        check_reset("at power-up with decision and overload unknown");
        watching = 1'b1;

        // The first decision is sampled on the third rising edge of the
        // first trial, so it stays unknown up to the falling edge before.
        rst_n = 1'b1;
        @(posedge cmp_enable);
        cycles(2);
        driving = 1'b1;

        // The detector settles during the trials, which ignore it.
        overload = 1'b0;
        @(posedge done);
        cycles(2);
        assert_reset("after a finished search");

        // Reset in the middle of the trials
        rst_n = 1'b1;
        @(posedge cmp_enable);
        cycles(7);
        assert_reset("during the trials");

        // Reset in the middle of the settle count
        rst_n = 1'b1;
        @(negedge cmp_enable);
        cycles(20);
        assert_reset("during the settle count");

        // Reset in the middle of an overload sequence, the detector still
        // tripped
        rst_n = 1'b1;
        @(posedge done);
        cycles(5);
        #(PERIOD / 3) overload = 1'b1;
        @(posedge fast);
        cycles(10);
        assert_reset("during an overload sequence");

        // A search must still finish after the last reset, with the detector
        // tripped through the trials.
        rst_n = 1'b1;
        @(negedge cmp_enable);
        #(PERIOD / 3) overload = 1'b0;
        @(posedge done);
        cycles(2);

        $display("unknown_outputs = %0d", unknown_outputs);
        if (wrong_values > 0)
            $fatal(1, "%0d outputs off their reset values", wrong_values);
        $display("reset test complete");
        $finish;
    end

    initial begin
        #(PERIOD * TIMEOUT);
        $fatal(1, "reset test did not finish within %0d cycles", TIMEOUT);
    end

endmodule
