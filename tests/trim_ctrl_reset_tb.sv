// Reset test of trim_ctrl from unknown and from random register states.
`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

    localparam real PERIOD_NS = 6250.0;
    localparam real HIGH_NS   = 3200.0;
    localparam int  RANDOM_STATES   = 64;
    localparam int  RESETS_IN_SEARCH = 32;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic [6:0] trim;
    logic       swap;
    logic       done;

    int seed = 1;
    int checks = 0;
    int unknowns = 0;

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

    // COUNTING
    // Icarus 13 reports $isunknown of a concatenation as 1, so each output is reduced on its own
    task automatic count_unknowns(input string when);
        checks++;
        if ((^trim) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN trim %b %s at %0t", trim, when, $time);
        end
        if ((^swap) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN swap %b %s at %0t", swap, when, $time);
        end
        if ((^done) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN done %b %s at %0t", done, when, $time);
        end
    endtask

    function automatic int draw(input int range);
        return ($random(seed) & 32'h7fffffff) % range;
    endfunction

    // Asserted at any point of the cycle and released on a falling edge; inputs stay unknown while in reset
    task automatic reset_and_count(input string from);
        #(draw(int'(PERIOD_NS)));
        start = 1'bx;
        cmp = 1'bx;
        rst_n = 1'b0;
        #1;
        count_unknowns({from, ", reset asserted"});
        repeat (2) begin
            @(posedge clk);
            #1;
            count_unknowns({from, ", clock edge in reset"});
        end
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1;
            count_unknowns({from, ", idle after reset"});
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));

        // FROM UNKNOWN
        // Every register and input starts unknown, and reset first goes from unknown to low
        rst_n = 1'bx;
        start = 1'bx;
        cmp = 1'bx;
        @(posedge clk);
        reset_and_count("power-up");

        // FROM RANDOM REGISTER STATES
        for (int index = 0; index < RANDOM_STATES; index++) begin
            @(negedge clk);
            dut.state = dut.state.first();
            for (int step = draw(4); step > 0; step--)
                dut.state = dut.state.next();
            dut.probe = 7'(draw(128));
            dut.first_code = 7'(draw(128));
            dut.trim = 7'(draw(128));
            dut.swap = 1'(draw(2));
            dut.done = 1'(draw(2));
            start = 1'(draw(2));
            cmp = 1'(draw(2));
            repeat (draw(3)) @(posedge clk);
            reset_and_count($sformatf("random state %0d", index));
        end

        // PARTLY UNKNOWN STATES
        for (int index = 0; index < 4; index++) begin
            @(negedge clk);
            dut.probe = (index == 0) ? 'x : dut.probe;
            dut.first_code = (index == 1) ? 'x : dut.first_code;
            dut.trim = (index == 2) ? 'x : dut.trim;
            {dut.swap, dut.done} = (index == 3) ? 'x : {dut.swap, dut.done};
            reset_and_count($sformatf("unknown register %0d", index));
        end

        // RESET DURING A SEARCH
        for (int index = 0; index < RESETS_IN_SEARCH; index++) begin
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            repeat (draw(18)) begin
                cmp = 1'(draw(2));
                @(negedge clk);
            end
            reset_and_count($sformatf("reset in search %0d", index));
        end

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
