module thrisk_tap_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_en,
    input  logic        active,
    input  logic        force_taps,
    input  logic [1:0]  forced_pre,
    input  logic [2:0]  forced_post,
    input  logic        scan_done,
    input  logic [15:0] scan_errors,
    output logic [1:0]  pre,
    output logic [2:0]  post,
    output logic        scan_req,
    output logic [5:0]  scan_thr,
    output logic        done,
    output logic        found,
    output logic        silent,
    output logic [1:0]  best_pre,
    output logic [2:0]  best_post,
    output logic [5:0]  best_span
);

    localparam logic [1:0] LAST_PRE  = 2'd2;
    localparam logic [2:0] LAST_POST = 3'd4;

    typedef enum logic [3:0] {
        IDLE, SETUP, SETTLE, REQUEST, WAIT, RUN, SPAN, JUDGE, FINISH, DONE
    } state_t;

    state_t     state;
    logic [1:0] try_pre;
    logic [2:0] try_post;
    logic [3:0] settle_words;
    logic [8:0] wait_words;
    logic       clean;
    logic [5:0] run_length, span;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            pre          <= '0;
            post         <= '0;
            try_pre      <= '0;
            try_post     <= '0;
            settle_words <= '0;
            wait_words   <= '0;
            clean        <= 1'b0;
            run_length   <= '0;
            span         <= '0;
            scan_req     <= 1'b0;
            scan_thr     <= '0;
            done         <= 1'b0;
            found        <= 1'b0;
            silent       <= 1'b0;
            best_pre     <= '0;
            best_post    <= '0;
            best_span    <= '0;
        end else begin
            scan_req <= 1'b0;

            if (!active) begin
                state  <= IDLE;
                done   <= 1'b0;
                found  <= 1'b0;
                silent <= 1'b0;
            end else if (force_taps && state != DONE) begin
                state  <= DONE;
                done   <= 1'b1;
                found  <= 1'b1;
                silent <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        try_pre   <= '0;
                        try_post  <= '0;
                        best_pre  <= '0;
                        best_post <= '0;
                        best_span <= '0;
                        state     <= SETUP;
                    end

                    // 16 words between a tap change and its first request flush the old setting from the channel
                    SETUP: begin
                        pre          <= try_pre;
                        post         <= try_post;
                        scan_thr     <= '0;
                        run_length   <= '0;
                        span         <= '0;
                        settle_words <= '0;
                        state        <= SETTLE;
                    end

                    SETTLE: if (word_en) begin
                        settle_words <= settle_words + 4'd1;
                        if (settle_words == 4'd15)
                            state <= REQUEST;
                    end

                    REQUEST: begin
                        scan_req   <= 1'b1;
                        wait_words <= '0;
                        state      <= WAIT;
                    end

                    WAIT: begin
                        if (scan_done) begin
                            clean <= scan_errors == 16'd0;
                            state <= RUN;
                        end else if (wait_words[8]) begin
                            silent <= 1'b1;
                            done   <= 1'b1;
                            state  <= DONE;
                        end else if (word_en) begin
                            wait_words <= wait_words + 9'd1;
                        end
                    end

                    RUN: begin
                        run_length <= clean ? run_length + 6'd1 : 6'd0;
                        state      <= SPAN;
                    end

                    SPAN: begin
                        if (run_length > span)
                            span <= run_length;
                        if (scan_thr == 6'd31) begin
                            state <= JUDGE;
                        end else begin
                            scan_thr <= scan_thr + 6'd1;
                            state    <= REQUEST;
                        end
                    end

                    // strictly wider, so the first setting in scan order wins a tie
                    JUDGE: begin
                        if (span >= 6'd2 && span > best_span) begin
                            best_pre  <= try_pre;
                            best_post <= try_post;
                            best_span <= span;
                        end
                        if (try_pre != LAST_PRE) begin
                            try_pre <= try_pre + 2'd1;
                            state   <= SETUP;
                        end else if (try_post != LAST_POST) begin
                            try_pre  <= '0;
                            try_post <= try_post + 3'd1;
                            state    <= SETUP;
                        end else begin
                            state <= FINISH;
                        end
                    end

                    FINISH: begin
                        if (best_span != 6'd0) begin
                            pre   <= best_pre;
                            post  <= best_post;
                            found <= 1'b1;
                        end else begin
                            pre  <= '0;
                            post <= '0;
                        end
                        done  <= 1'b1;
                        state <= DONE;
                    end

                    default: ;
                endcase
            end

            if (force_taps) begin
                pre  <= forced_pre;
                post <= forced_post;
            end
        end
    end

endmodule
