`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam real PERIOD_NS   = 6250.0;
    localparam real HIGH_NS     = 3200.0; // P1 low: non-overlap, P2, non-overlap
    localparam real DECISION_NS = 3100.0; // falling edge of P2 after the clock rises

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp;
    logic [6:0] trim;
    logic       swap;
    logic       done;

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;

    // Balance point and comparator offset, both in trim codes
    real balance = 64.3;
    real offset = 0.0;
    bit  plant_on = 1'b0;

    trim_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .cmp  (cmp),
        .trim (trim),
        .swap (swap),
        .done (done)
    );

    // CLOCK
    always begin
        #(PERIOD_NS - HIGH_NS) clk = 1'b1;
        #(HIGH_NS) clk = 1'b0;
    end

    // PLANT AND COMPARATOR
    // Code up pulls VOUT down, and swap exchanges the inputs but not the offset.
    always @(posedge clk) begin
        #(DECISION_NS);
        if (plant_on) begin
            real vout;
            vout = balance - real'(trim);
            cmp  = ((swap ? -vout : vout) + offset) > 0.0;
        end
    end

    // CHECKS
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (trim %0d swap %b done %b at %0t)", what, trim, swap, done, $time);
        end
    endtask

    // Icarus 13 reports $isunknown of a concatenation as 1, so use the reduction instead
    task automatic check_known(input string what);
        if ((^{trim, swap, done}) === 1'bx) begin
            reset_unknowns++;
            failed++;
            $display("FAIL %s: unknown output trim %b swap %b done %b at %0t", what, trim, swap, done, $time);
        end else begin
            passed++;
        end
    endtask

    // REFERENCE
    // A monotonic comparator makes each search settle on a count of codes.
    function automatic int first_search(input real threshold);
        int count = 0;
        for (int code = 1; code <= 127; code++)
            if (real'(code) < threshold)
                count++;
        return count;
    endfunction

    function automatic int second_search(input real threshold);
        int count = 0;
        for (int code = 1; code <= 127; code++)
            if (real'(code) <= threshold)
                count++;
        return count;
    endfunction

    task automatic settle_after_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_known("reset asserted");
        check(trim == 7'd64 && swap == 1'b0 && done == 1'b0, "idle values in reset");
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // One trim run from reset. Expected codes below zero are taken from the reference.
    task automatic run_trim(input string name, input real balance_codes, input real offset_codes,
                            input int expect_first, input int expect_second, input int expect_final);
        int first_code;
        int second_code;
        int final_code;

        balance  = balance_codes;
        offset   = offset_codes;
        plant_on = 1'b1;
        first_code  = (expect_first  < 0) ? first_search(balance + offset)  : expect_first;
        second_code = (expect_second < 0) ? second_search(balance - offset) : expect_second;
        final_code  = (expect_final  < 0) ? (first_code + second_code + 1) / 2 : expect_final;

        apply_reset();
        start = 1'b1;
        settle_after_edge();
        start = 1'b0;
        check(trim == 7'd64 && !swap && !done, {name, ": first trial"});

        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            settle_after_edge();
            check(!swap && !done, {name, ": search 1 flags"});
        end

        settle_after_edge();
        check(trim == 7'(first_code) && !swap && !done, $sformatf("%s: N1 = %0d held", name, first_code));

        settle_after_edge();
        check(trim == 7'd64 && swap && !done, {name, ": second trial"});

        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            settle_after_edge();
            check(swap && !done, {name, ": search 2 flags"});
        end

        settle_after_edge();
        check(trim == 7'(second_code) && swap && !done, $sformatf("%s: N2 = %0d held", name, second_code));

        settle_after_edge();
        check(trim == 7'(final_code) && !swap && done, $sformatf("%s: final = %0d", name, final_code));

        // Done holds whatever start and cmp do
        start = 1'b1;
        for (int edge_count = 0; edge_count < 3; edge_count++) begin
            settle_after_edge();
            check(trim == 7'(final_code) && !swap && done, {name, ": final held"});
        end
        start = 1'b0;
    endtask

    initial begin
        // RESET TEST
        // Inputs start unknown and the comparator output stays unknown while idle.
        cmp = 1'bx;
        start = 1'bx;
        #10;
        rst_n = 1'b0;
        #1;
        check_known("asynchronous reset");
        start = 1'b0;
        repeat (2) begin
            settle_after_edge();
            check_known("reset held over clock edges");
        end
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) begin
            settle_after_edge();
            check_known("idle after reset");
            check(trim == 7'd64 && !swap && !done, "idle values after reset");
        end

        // KNOWN ANSWERS
        run_trim("centred", 64.3, 0.0, 64, 64, 64);
        run_trim("plain offset", 40.3, 0.0, 40, 40, 40);
        run_trim("comparator offset cancels", 90.6, 7.25, 97, 83, 90);
        run_trim("odd sum, N1 > N2", 40.4, 0.55, 40, 39, 40);
        run_trim("odd sum, N1 < N2", 70.2, -0.7, 69, 70, 70);
        run_trim("odd sum, large offset", 20.25, 10.6, 30, 9, 20);
        run_trim("search 1 pins at 0", 1.5, -4.0, 0, 5, 3);
        run_trim("search 2 pins at 0", 1.5, 3.2, 4, 0, 2);
        run_trim("search 1 pins at 127", 126.2, 3.0, 127, 123, 125);
        run_trim("search 2 pins at 127", 125.5, -2.8, 122, 127, 125);
        run_trim("both at 0", -5.0, 0.0, 0, 0, 0);
        run_trim("both at 127", 200.0, 0.0, 127, 127, 127);

        // REFERENCE SWEEP
        for (int index = 0; index < 40; index++) begin
            real sweep_balance;
            real sweep_offset;
            sweep_balance = real'($urandom_range(0, 13000)) / 100.0 - 1.5 + 0.0037;
            sweep_offset  = real'($urandom_range(0, 2000)) / 100.0 - 10.0 + 0.0011;
            run_trim($sformatf("sweep %0d", index), sweep_balance, sweep_offset, -1, -1, -1);
        end

        // RESET DURING A SEARCH
        balance = 33.3;
        offset  = 1.1;
        apply_reset();
        start = 1'b1;
        settle_after_edge();
        start = 1'b0;
        repeat (10) settle_after_edge();
        check(swap, "second search running before reset");
        rst_n = 1'b0;
        #1;
        check_known("reset during search");
        check(trim == 7'd64 && !swap && !done, "idle values after reset during search");
        @(negedge clk);
        rst_n = 1'b1;
        settle_after_edge();
        check(trim == 7'd64 && !swap && !done, "stays idle without start");

        $display("reset unknowns: %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
