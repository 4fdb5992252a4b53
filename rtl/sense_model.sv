// Real-number model of the accelerometer, the CDS charge amplifier with its gain and trim arrays, and the comparator.
`timescale 1ns / 1ps

module sense_model #(
    // SUPPLY AND TIMING
    parameter real VDD         = 1.2,
    parameter real CYCLE_NS    = 6250.0,
    parameter real DECISION_NS = 3096.0, // rising clk (P1 falls) to the falling edge of P2
    parameter real TRANSFER_NS = 2994.0, // DRV rise to the falling edge of P2

    // SENSOR
    parameter real MASS         = 18.47e-9,  // series RLC: L in H, mass in kg
    parameter real DAMPING      = 585.8e-6,  // R
    parameter real COMPLIANCE   = 0.218,     // C, displacement in um per volt of scaled force
    parameter real PLATE        = 2.5e-12,   // permittivity times plate area, F*um
    parameter real GAP_UM       = 1.25,
    parameter real FAR_UM       = 13.5,
    parameter real PAD          = 0.5e-12,
    parameter int  SENSOR_STEPS = 16,        // integration steps per cycle

    // CAPACITORS ON EACH SUMMING NODE
    parameter real C_FIXED     = 2.0638e-12, // fixed part of C_A
    parameter real C_GAIN_UNIT = 21.69e-15,  // one unit of the gain array
    parameter real C_REF       = 2.1847e-12,
    parameter real C_DS        = 6.0110e-12,
    parameter real C_GATE      = 0.4e-12,    // input pair gate, estimated from its area
    parameter real C_TRIM_UNIT = 2.544e-15,
    parameter real C_WIRE      = 75e-15,     // stator and summing-node routing
    parameter real C_CORRECTION = 0.4998e-12, // ICMFB correction capacitor, to the drive node
    parameter real C_SENSE     = 39.8e-15,   // ICMFB sense capacitor, to the sense node

    // AMPLIFIER
    parameter real SWING       = 0.3216,     // full-scale differential output of the gain table
    parameter real GAIN_DB_000 = 71.71,      // open-loop gain at 0, 0.25 ... 1.25 of SWING
    parameter real GAIN_DB_025 = 71.71,
    parameter real GAIN_DB_050 = 71.66,
    parameter real GAIN_DB_075 = 71.59,
    parameter real GAIN_DB_100 = 71.29,
    parameter real GAIN_DB_110 = 70.92,
    parameter real GAIN_DB_125 = 69.55,
    parameter real SETTLE_TAU_NS = 250.0,
    parameter real OUTPUT_OFFSET = 0.0,      // OTA offset at the output, stored in P1
    parameter real OFFSET_CHARGE = 0.0,      // injection and drive mismatch into SUMN against SUMP, C
    parameter real NOISE_RMS     = 0.36e-3,  // differential output noise per sample

    // INPUT COMMON-MODE FEEDBACK
    parameter real ICMFB_GAIN    = 300.0,    // amplifier DC gain, sense to drive
    parameter real SENSE_NODE    = 10e-15,   // sense node's own gate, switch and wire capacitance, estimated
    parameter int  SEED          = 1,

    // COMPARATOR
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real COMPARATOR_NOISE  = 0.15e-3
) (
    input  logic       clk,       // rises at the falling edge of P1
    input  logic [6:0] trim,
    input  logic       swap,
    input  logic [4:0] gain,
    input  real        accel,     // G
    input  real        imbalance, // F, C1 minus C2 at rest
    output real        vout,      // OUTP - OUTN at the end of P2
    output logic       cmp,
    output real        c1,
    output real        c2
);

    localparam real GRAVITY   = 9.80665;
    localparam real SCALE     = 1e6;     // force in volts and charge in um, as in the sensor bench
    localparam int  GAIN_TOP  = 31;
    localparam int  TRIM_MID  = 64;
    localparam int  TRIM_ON_SUM = 191;  // units on each summing node at every code
    localparam int  ITERATIONS = 4;  // each one gains about 1/(A*beta)

    real displacement = 0.0; // um, +G closes C1's gap
    real velocity     = 0.0; // um/s
    bit  at_rest      = 1'b0;
    integer noise_seed      = SEED;
    integer comparator_seed = SEED + 7919;

    initial begin
        vout = 0.0;
        cmp  = 1'b0;
        c1   = 0.0;
        c2   = 0.0;
    end

    // OPEN-LOOP GAIN
    // 1/A is interpolated in |v|/SWING, and the input that holds an output v is the integral of 1/A.
    real shares [7];
    real inverse_gains [7];

    initial begin
        shares = '{0.0, 0.25, 0.5, 0.75, 1.0, 1.1, 1.25};
        inverse_gains = '{10.0 ** (-GAIN_DB_000 / 20.0), 10.0 ** (-GAIN_DB_025 / 20.0),
                          10.0 ** (-GAIN_DB_050 / 20.0), 10.0 ** (-GAIN_DB_075 / 20.0),
                          10.0 ** (-GAIN_DB_100 / 20.0), 10.0 ** (-GAIN_DB_110 / 20.0),
                          10.0 ** (-GAIN_DB_125 / 20.0)};
    end

    function automatic real inverse_gain(input real v);
        real share, weight;
        int k;
        share = (v < 0.0 ? -v : v) / SWING;
        if (share >= shares[6]) return inverse_gains[6];
        k = 0;
        while (share > shares[k + 1]) k++;
        weight = (share - shares[k]) / (shares[k + 1] - shares[k]);
        return inverse_gains[k] + weight * (inverse_gains[k + 1] - inverse_gains[k]);
    endfunction

    function automatic real input_for(input real v);
        real sum;
        int k;
        sum = 0.0;
        for (k = 0; k < 8; k++) sum += inverse_gain(v * (k + 0.5) / 8.0);
        return sum * v / 8.0;
    endfunction

    // ONE CYCLE
    always @(posedge clk) begin
        real force_v, step_s, feedback, parked, series, total_n, total_p, charge_n, charge_p;
        real vdiff, coupling, correction, sense_share, loop, common, residual, settled, noise;
        int k;

        #(DECISION_NS);

        // Sensor
        force_v = MASS * GRAVITY * accel * SCALE;
        if (!at_rest) begin
            displacement = COMPLIANCE * force_v;
            velocity     = 0.0;
            at_rest      = 1'b1;
        end else begin
            step_s = CYCLE_NS * 1e-9 / SENSOR_STEPS;
            for (k = 0; k < SENSOR_STEPS; k++) begin
                velocity     += step_s / MASS * (force_v - DAMPING * velocity - displacement / COMPLIANCE);
                displacement += step_s * velocity;
            end
        end
        c1 = PLATE / (GAP_UM - displacement) + PLATE / (FAR_UM + displacement) + imbalance / 2.0;
        c2 = PLATE / (GAP_UM + displacement) + PLATE / (FAR_UM - displacement) - imbalance / 2.0;

        // Summing nodes
        // Every unit of the gain array is on SUM at every code, so the totals do not depend on it. A parked
        // unit's plate sits on the ICMFB's drive node, beside the correction capacitor.
        feedback = C_FIXED + gain * C_GAIN_UNIT;
        parked   = (GAIN_TOP - gain) * C_GAIN_UNIT;
        series   = C_DS * C_GATE / (C_DS + C_GATE);
        total_n  = c1 + PAD + C_WIRE + C_REF + feedback + parked + series + TRIM_ON_SUM * C_TRIM_UNIT
                   + C_CORRECTION + C_SENSE;
        total_p  = c2 + PAD + C_WIRE + C_REF + feedback + parked + series + TRIM_ON_SUM * C_TRIM_UNIT
                   + C_CORRECTION + C_SENSE;

        // P2 charge: rotor up, C_R down, trim and centre up, balance down
        charge_n = VDD * (c1 - C_REF) + OFFSET_CHARGE / 2.0;
        charge_p = VDD * (c2 - C_REF + (int'(trim) - TRIM_MID) * C_TRIM_UNIT) - OFFSET_CHARGE / 2.0;

        // Common mode of the summing nodes
        // The CMFB holds the output common mode, so each output moves by half of vdiff. Alone, the summing
        // nodes' common mode would take the common charge; the ICMFB returns all but 1/(1 + loop) of it
        // through the correction and parked capacitors, seen through the sense capacitors' divider.
        common      = (charge_n + charge_p) / (total_n + total_p);
        correction  = C_CORRECTION + parked;
        sense_share = 2.0 * C_SENSE / (2.0 * C_SENSE + SENSE_NODE);
        loop        = ICMFB_GAIN * sense_share * correction / ((total_n + total_p) / 2.0);
        residual    = common / (1.0 + loop);

        // Transfer with finite gain
        // With both summing nodes at residual plus and minus half their difference, the charge balance of
        // each node gives feedback*vdiff = charge_n - charge_p - residual*(total_n - total_p) - difference
        // times the mean total. G follows SUM through C_DS against the gate.
        coupling = C_DS / (C_DS + C_GATE);
        vdiff    = 0.0;
        for (k = 0; k < ITERATIONS; k++)
            vdiff = (charge_n - charge_p - residual * (total_n - total_p)
                     - (input_for(OUTPUT_OFFSET + vdiff) - input_for(OUTPUT_OFFSET)) / coupling * (total_n + total_p) / 2.0)
                    / feedback;

        // Settling, offset and noise
        settled = vdiff * (1.0 - $exp(-TRANSFER_NS / SETTLE_TAU_NS));
        noise   = NOISE_RMS * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        vout    = OUTPUT_OFFSET + settled + noise;

        // Decision
        // The swap exchanges the comparator's inputs ahead of its own offset.
        cmp = ((swap ? -vout : vout) + COMPARATOR_OFFSET + COMPARATOR_NOISE * $dist_normal(comparator_seed, 0, 1000000) / 1.0e6) > 0.0;
    end

endmodule
