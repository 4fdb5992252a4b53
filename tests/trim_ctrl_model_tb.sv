// Self-checking bench of trim_ctrl closing the trim loop around the real-number model.
`timescale 1ns / 1ps

module trim_ctrl_model_tb;

    localparam real PERIOD_NS   = 6250.0;
    localparam real HIGH_NS     = 3200.0; // P1 low: non-overlap, P2, non-overlap
    localparam real DECISION_NS = 3100.0; // falling edge of P2 after the clock rises

    localparam logic [4:0] GAIN_CODE = 5'd16;
    localparam real IMBALANCE_F     = 100e-15; // sweep ends, both signs
    localparam int  IMBALANCE_STEPS = 40;
    localparam real OFFSET_3SIGMA_V = 15e-3;   // comparator, referred to the output
    localparam real NOISE_V         = 0.36e-3; // per decision, the slow corner's amplifier and comparator
    localparam int  READOUT_CYCLES  = 8;
    localparam int  CALIBRATION_CYCLES = 16;
    localparam real MARGIN_LSB      = 0.05;    // local trim step against the mean step from code 32 to 96
    localparam int  CYCLE_LIMIT     = 2000000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [6:0] trim;
    logic       swap;
    logic       done;

    // The bench sets the model's code directly while it measures the trim step
    logic       direct = 1'b0;
    logic [6:0] direct_code = 7'd64;
    logic [6:0] model_trim;
    logic       model_swap;
    real        accel = 0.0;
    real        imbalance = 0.0;
    real        vout;
    logic       model_cmp;

    real offset = 0.0;   // comparator offset after the swap, volts at the output
    real sigma = 0.0;    // decision noise, volts rms
    int  seed = 1;

    real lsb_v = 0.0;
    real model_noise_v = 0.0;

    int checks = 0;
    int failures = 0;
    int runs = 0;

    trim_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .cmp  (cmp),
        .trim (trim),
        .swap (swap),
        .done (done)
    );

    assign model_trim = direct ? direct_code : trim;
    assign model_swap = direct ? 1'b0 : swap;

    // The model's own noise is turned off because the bench draws each decision's noise and must know it
    sense_model #(
        .NOISE_RMS       (0.0),
        .COMPARATOR_NOISE(0.0)
    ) model (
        .clk      (clk),
        .trim     (model_trim),
        .swap     (model_swap),
        .gain     (GAIN_CODE),
        .accel    (accel),
        .imbalance(imbalance),
        .vout     (vout),
        .cmp      (model_cmp)
    );

    // CLOCK
    always begin
        #(PERIOD_NS - HIGH_NS) clk = 1'b1;
        #(HIGH_NS) clk = 1'b0;
    end

    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $display("cycle limit of %0d reached", CYCLE_LIMIT);
        $finish(0);
    end

    // NOISE
    function automatic real uniform();
        return (real'($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // CHECKS
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s (trim %0d swap %b done %b at %0t)", what, trim, swap, done, $time);
        end
    endtask

    // The model writes vout 3096 ns after the clock rises, just before P2's fall
    task automatic decision_point();
        @(posedge clk);
        #(DECISION_NS);
    endtask

    // The bench decides from vout itself, because the model's comparator offset is fixed at elaboration
    // and the offset must follow the swap
    function automatic logic decide(input real level, input real noise);
        return ((swap ? -level : level) + offset + noise) > 0.0;
    endfunction

    // TRIM STEP AND MODEL NOISE
    task automatic average_at(input int code, input int cycles, output real mean, output real spread);
        real readings[];
        real squares = 0.0;
        readings = new[cycles];
        direct_code = 7'(code);
        decision_point();
        mean = 0.0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            decision_point();
            readings[cycle] = vout;
            mean += vout / cycles;
        end
        foreach (readings[cycle])
            squares += (readings[cycle] - mean) ** 2;
        spread = $sqrt(squares / (cycles - 1));
    endtask

    task automatic measure_model();
        real low_code;
        real high_code;
        real spread_low;
        real spread_high;
        direct = 1'b1;
        imbalance = 0.0;
        accel = 0.0;
        average_at(32, CALIBRATION_CYCLES, low_code, spread_low);
        average_at(96, CALIBRATION_CYCLES, high_code, spread_high);
        direct = 1'b0;
        lsb_v = (low_code - high_code) / 64.0;
        model_noise_v = (spread_low > spread_high) ? spread_low : spread_high;
        check(lsb_v > 0.0, "a higher trim code lowers the output");
        $display("lsb_mv = %.6g", 1e3 * lsb_v);
        $display("model_noise_mv = %.6g", 1e3 * model_noise_v);
    endtask

    // ONE TRIM RUN
    task automatic run_trim(input int part, input real imbalance_f, input real offset_v, input real sigma_v,
                            input int records_file);
        int   codes[2];
        int   final_code;
        real  worst_noise[2];
        real  readout = 0.0;
        real  residue;
        real  allowance;
        real  low_bound;
        real  high_bound;
        int   failures_before = failures;
        bit   held = 1'b1;

        imbalance = imbalance_f;
        offset = offset_v;
        sigma = sigma_v;
        runs++;

        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(trim == 7'd64 && swap === 1'b0 && done === 1'b0, "idle values in reset");
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b1;

        // SEARCHES
        for (int search = 0; search < 2; search++) begin
            logic expect_swap = (search == 1);
            int   code = 0;
            worst_noise[search] = 0.0;
            for (int bit_index = 6; bit_index >= 0; bit_index--) begin
                int   trial = code | (1 << bit_index);
                real  noise;
                logic decision;
                decision_point();
                start = 1'b0;
                check(trim == 7'(trial) && swap === expect_swap && done === 1'b0,
                      $sformatf("search %0d trial %0d", search + 1, trial));
                noise = sigma * normal();
                if (noise > worst_noise[search] || -noise > worst_noise[search])
                    worst_noise[search] = (noise < 0.0) ? -noise : noise;
                decision = decide(vout, noise);
                cmp = decision;
                if (expect_swap ? !decision : decision)
                    code = trial;
            end
            decision_point();
            check(trim == 7'(code) && swap === expect_swap && done === 1'b0,
                  $sformatf("search %0d held at %0d", search + 1, code));
            cmp = decide(vout, sigma * normal());
            codes[search] = code;
        end

        // FINAL CODE AND READOUT
        final_code = (codes[0] + codes[1] + 1) >> 1;
        decision_point();
        check(trim == 7'(final_code) && swap === 1'b0 && done === 1'b1,
              $sformatf("final code %0d from %0d and %0d", final_code, codes[0], codes[1]));

        // Done must hold whatever start and the comparator do
        for (int cycle = 0; cycle < READOUT_CYCLES; cycle++) begin
            start = cycle[0];
            cmp = ~cmp;
            decision_point();
            readout += vout;
            held &= (trim == 7'(final_code) && swap === 1'b0 && done === 1'b1);
        end
        start = 1'b0;
        check(held, "final code held");

        // RESIDUAL OFFSET
        // With every decision's noise below A, a search ends within A of its own threshold, so the mean's
        // quantisation band of -0.5 to +1 LSB widens by the mean of the two searches' worst draws.
        residue = readout / READOUT_CYCLES / lsb_v;
        allowance = (worst_noise[0] + worst_noise[1]) / 2.0 / lsb_v + 5.0 * model_noise_v / lsb_v
                    + MARGIN_LSB;
        low_bound = -0.5 - allowance;
        high_bound = 1.0 + allowance;
        check(residue >= low_bound && residue <= high_bound,
              $sformatf("residue %.3f LSB outside %.3f to %.3f at %.1f fF, offset %.2f mV", residue, low_bound,
                        high_bound, 1e15 * imbalance_f, 1e3 * offset_v));

        if (records_file != 0)
            $fdisplay(records_file, "%0d,%.6g,%.6g,%.6g,%0d,%0d,%0d,%.6f,%.6f,%.6f,%0d", part, 1e15 * imbalance_f,
                      1e3 * offset_v, 1e3 * sigma_v, codes[0], codes[1], trim, residue, low_bound, high_bound,
                      failures - failures_before);
    endtask

    function automatic real sweep_imbalance(input int step);
        return IMBALANCE_F * (2.0 * step / IMBALANCE_STEPS - 1.0);
    endfunction

    initial begin
        int    parts;
        int    records_file;
        string records_path;

        parts = 0;
        records_file = 0;

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("parts=%d", parts));
        if ($value$plusargs("records=%s", records_path)) begin
            records_file = $fopen(records_path, "w");
            if (records_file == 0) begin
                $display("cannot open %s", records_path);
                $finish(0);
            end
            $fdisplay(records_file, "part,imbalance_ff,offset_mv,noise_mv,first,second,final,residue_lsb,low_lsb,high_lsb,failed_checks");
        end

        measure_model();

        if (parts == 0) begin
            // GRID
            // Every imbalance at five offsets across the 3 sigma range, each without and with decision noise
            for (int step = 0; step <= IMBALANCE_STEPS; step++)
                for (int offset_step = -2; offset_step <= 2; offset_step++)
                    for (int noisy = 0; noisy < 2; noisy++)
                        run_trim(-1, sweep_imbalance(step), OFFSET_3SIGMA_V * offset_step / 2.0,
                                 noisy ? NOISE_V : 0.0, records_file);
        end else begin
            // MONTE CARLO
            // Each part draws its comparator offset from its own seed and keeps it over the imbalance range
            int base;
            base = seed;
            for (int part = 0; part < parts; part++) begin
                real part_offset;
                seed = base + 7919 * part;
                part_offset = OFFSET_3SIGMA_V / 3.0 * normal();
                for (int step = 0; step <= IMBALANCE_STEPS; step++)
                    run_trim(part, sweep_imbalance(step), part_offset, NOISE_V, records_file);
            end
        end

        if (records_file != 0)
            $fclose(records_file);
        $display("runs = %0d", runs);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
