module thrisk_offset_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       word_en,
    input  logic       active,
    input  logic       decision,
    input  logic       force_trim,
    input  logic [5:0] forced_trim,
    output logic [5:0] cmp_trim,
    output logic       cmp_clk,
    output logic       done,
    output logic       stuck
);

    typedef enum logic [1:0] {IDLE, RUN, DONE} state_t;

    state_t     state;
    logic [5:0] trial_bit;
    logic [3:0] period;
    logic [2:0] phase;
    logic [3:0] ones;
    logic       seen_one, seen_zero;
    logic [3:0] next_period;
    logic [2:0] next_phase;
    logic       read, last_read, keep;

    // 16 periods of 8 words a bit, period 0 idle so that the new trial settles
    // each decision is read in the last word of its period
    assign next_phase  = phase + 3'd1;
    assign next_period = (phase == 3'd7) ? period + 4'd1 : period;
    assign read        = (state == RUN) && word_en && (phase == 3'd7) && (period != 4'd0);
    assign last_read   = read && (period == 4'd15);

    // majority of 15, the 15th read included
    assign keep = (ones >= 4'd8) || ((ones == 4'd7) && decision);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            cmp_trim  <= 6'd32;
            trial_bit <= '0;
            period    <= '0;
            phase     <= '0;
            ones      <= '0;
            seen_one  <= 1'b0;
            seen_zero <= 1'b0;
            cmp_clk   <= 1'b0;
            done      <= 1'b0;
            stuck     <= 1'b0;
        end else begin
            if (!active) begin
                state   <= IDLE;
                cmp_clk <= 1'b0;
                done    <= 1'b0;
                stuck   <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (force_trim) begin
                            state <= DONE;
                            done  <= 1'b1;
                        end else begin
                            state     <= RUN;
                            cmp_trim  <= 6'd32;
                            trial_bit <= 6'b100000;
                            period    <= '0;
                            phase     <= '0;
                            ones      <= '0;
                            seen_one  <= 1'b0;
                            seen_zero <= 1'b0;
                        end
                    end

                    RUN: if (force_trim) begin
                        state   <= DONE;
                        done    <= 1'b1;
                        cmp_clk <= 1'b0;
                    end else begin
                        if (word_en) begin
                            phase   <= next_phase;
                            period  <= next_period;
                            cmp_clk <= (next_period != 4'd0) && !next_phase[2];
                        end

                        if (read) begin
                            ones      <= ones + {3'd0, decision};
                            seen_one  <= seen_one | decision;
                            seen_zero <= seen_zero | !decision;
                        end

                        if (last_read) begin
                            cmp_trim  <= (keep ? cmp_trim : cmp_trim & ~trial_bit) | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                            ones      <= '0;
                            if (trial_bit[0]) begin
                                state   <= DONE;
                                done    <= 1'b1;
                                cmp_clk <= 1'b0;
                                stuck   <= !((seen_one | decision) && (seen_zero | !decision));
                            end
                        end
                    end

                    default: ;
                endcase
            end

            if (force_trim)
                cmp_trim <= forced_trim;
        end
    end

endmodule
