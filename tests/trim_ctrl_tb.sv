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

    task automatic settle_after_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(trim == 7'd64 && swap == 1'b0 && done == 1'b0, "idle values in reset");
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // One trim run from reset
    task automatic run_trim(input string name, input real balance_codes, input real offset_codes,
                            input int first_code, input int second_code, input int final_code);
        balance  = balance_codes;
        offset   = offset_codes;
        plant_on = 1'b1;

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
        // KNOWN ANSWERS
        // Ideal plant at exact codes, the array's ends included
        rst_n = 1'b1;
        cmp = 1'b0;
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

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
