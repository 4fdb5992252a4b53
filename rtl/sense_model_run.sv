// Acceleration sweep and noise record of the real-number model at one corner's parameters.
`timescale 1ns / 1ps

// The model bench passes the corner's parameters as a list of overrides, each followed by a comma.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module sense_model_run #(
    parameter int  POINTS         = 41,
    parameter real FULL_SCALE_G   = 5.0,
    parameter int  GAIN_CODE      = 16,
    parameter int  CYCLES         = 3,
    parameter int  NOISE_CYCLES   = 1000,
    parameter real NOISE_RMS      = 0.36e-3,
    parameter real CYCLE_NS       = 6250.0,
    parameter real CLOCK_HIGH_NS  = 3200.0
);

    logic clk = 1'b0;
    logic sweep_clk;
    int   cycle = 0;

    // CLOCK
    // The sweep's sensors start at rest, so its instances stop after a few cycles to save run time.
    always begin
        #(CYCLE_NS - CLOCK_HIGH_NS) clk = 1'b1;
        #(CLOCK_HIGH_NS) clk = 1'b0;
        cycle++;
    end

    assign sweep_clk = clk && cycle < CYCLES;

    // TRANSFER POINTS
    real accels [POINTS];
    real vouts [POINTS];
    real differences [POINTS];

    for (genvar k = 0; k < POINTS; k++) begin : point
        real  accel = -FULL_SCALE_G + 2.0 * FULL_SCALE_G * k / (POINTS - 1);
        real  vout, c1, c2;
        logic cmp;

        sense_model #(`MODEL_PARAMETERS .NOISE_RMS(0.0), .COMPARATOR_NOISE(0.0)) model (
            .clk(sweep_clk), .trim(7'd64), .swap(1'b0), .gain(5'(GAIN_CODE)),
            .accel(accel), .imbalance(0.0), .vout(vout), .cmp(cmp), .c1(c1), .c2(c2)
        );

        always @(vout) begin
            accels[k]      = accel;
            vouts[k]       = vout;
            differences[k] = c1 - c2;
        end
    end

    // NOISE RECORD AT 0 G
    real  noise_vout, noise_c1, noise_c2;
    logic noise_cmp;
    real  noise_sum = 0.0;
    real  noise_square = 0.0;
    int   noise_count = 0;

    sense_model #(`MODEL_PARAMETERS .NOISE_RMS(NOISE_RMS)) noisy (
        .clk(clk), .trim(7'd64), .swap(1'b0), .gain(5'(GAIN_CODE)),
        .accel(0.0), .imbalance(0.0), .vout(noise_vout), .cmp(noise_cmp), .c1(noise_c1), .c2(noise_c2)
    );

    always @(noise_vout) begin
        noise_sum    += noise_vout;
        noise_square += noise_vout * noise_vout;
        noise_count++;
    end

    // REPORT
    initial begin
        real mean;
        repeat (CYCLES) @(negedge clk);
        for (int k = 0; k < POINTS; k++)
            $display("point %0d %.9e %.9e %.9e", k, accels[k], differences[k], vouts[k]);
        repeat (NOISE_CYCLES - CYCLES) @(negedge clk);
        mean = noise_sum / noise_count;
        $display("noise_cycles = %0d", noise_count);
        $display("noise_mean_v = %.9e", mean);
        $display("noise_rms_v = %.9e", $sqrt(noise_square / noise_count - mean * mean));
        $finish;
    end

endmodule
