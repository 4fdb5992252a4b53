// Offset-trim controller that runs two binary searches on the trim code and settles on their rounded mean.
`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,    // rises at the falling edge of P1
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       swap,
    output logic       done
);

    localparam logic [6:0] MID_CODE = 7'd64;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        HOLD,
        FINISHED
    } state_t;

    state_t     state;
    logic [6:0] probe;      // one-hot trial bit
    logic [6:0] first_code; // N1
    logic       keep;
    logic [7:0] code_sum;

    // With the inputs exchanged the comparator's decision is inverted
    assign keep     = swap ? ~cmp : cmp;
    assign code_sum = {1'b0, first_code} + {1'b0, trim} + 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            probe      <= '0;
            first_code <= '0;
            trim       <= MID_CODE;
            swap       <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SEARCH;
                        probe <= 7'b1000000;
                        trim  <= MID_CODE;
                    end
                end

                SEARCH: begin
                    trim  <= (keep ? trim : trim & ~probe) | (probe >> 1);
                    probe <= probe >> 1;
                    if (probe[0])
                        state <= HOLD;
                end

                // The settled code stays on the pins for one cycle so that the tester can read it
                HOLD: begin
                    if (!swap) begin
                        first_code <= trim;
                        state      <= SEARCH;
                        probe      <= 7'b1000000;
                        trim       <= MID_CODE;
                        swap       <= 1'b1;
                    end else begin
                        state <= FINISHED;
                        trim  <= code_sum[7:1];
                        swap  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
