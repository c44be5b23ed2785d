module thrisk_zcal_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_en,
    input  logic        run,
    input  logic        hold,
    input  logic        decision,
    input  logic        force_pu,
    input  logic        force_pd,
    input  logic [3:0]  forced_pu,
    input  logic [3:0]  forced_pd,
    output logic [3:0]  pu_code,
    output logic [3:0]  pd_code,
    output logic        cmp_clk,
    output logic        rep_en,
    output logic [1:0]  cal_sel,
    output logic        updated,
    output logic        pu_settled,
    output logic        pd_settled,
    output logic        rail_error,
    output logic [15:0] updates
);

    localparam logic [3:0] START_CODE = 4'd7;

    logic [7:0]  word;
    logic        window, window_next;
    logic        read_pu_word, read_pd_word, majority_word, step_word, check_word;
    logic [3:0]  pu_ones, pd_ones;
    logic        pu_lower, pd_raise;
    logic [2:0]  pu_history, pd_history;
    logic [1:0]  history_count;
    logic [4:0]  pu_rail_count, pd_rail_count;
    logic        pu_rail, pd_rail;
    logic        pu_reversed, pd_reversed;
    logic        read_pu, read_pd, take_majority, step_codes, check_codes;

    // word is the index of the word that starts at the next word_en edge
    // hold is sampled as a window starts, so a window in progress always finishes
    assign window_next = (word == 8'd0) ? !hold : window;

    assign read_pu       = word_en && read_pu_word;
    assign read_pd       = word_en && read_pd_word;
    assign take_majority = word_en && majority_word;
    assign step_codes    = word_en && step_word;
    assign check_codes   = word_en && check_word;

    assign pu_rail = (pu_code == 4'd0) || (pu_code == 4'd15);
    assign pd_rail = (pd_code == 4'd0) || (pd_code == 4'd15);

    // reversal at this update or at the one before
    assign pu_reversed = (history_count >= 2'd2 && pu_history[0] != pu_history[1])
                      || (history_count == 2'd3 && pu_history[1] != pu_history[2]);
    assign pd_reversed = (history_count >= 2'd2 && pd_history[0] != pd_history[1])
                      || (history_count == 2'd3 && pd_history[1] != pd_history[2]);

    // window schedule in words: 0-31 pull-up, 32-63 pull-down, 64-255 replicas off
    // a decision is read at the end of the second word after its cmp_clk rise, so the synchroniser
    // sampled it one clk_ser cycle before the next rise, while the comparator's output latch held it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word          <= '0;
            window        <= 1'b0;
            cmp_clk       <= 1'b0;
            rep_en        <= 1'b0;
            cal_sel       <= 2'b00;
            read_pu_word  <= 1'b0;
            read_pd_word  <= 1'b0;
            majority_word <= 1'b0;
            step_word     <= 1'b0;
            check_word    <= 1'b0;
        end else if (!run) begin
            word          <= '0;
            window        <= 1'b0;
            cmp_clk       <= 1'b0;
            rep_en        <= 1'b0;
            cal_sel       <= 2'b00;
            read_pu_word  <= 1'b0;
            read_pd_word  <= 1'b0;
            majority_word <= 1'b0;
            step_word     <= 1'b0;
            check_word    <= 1'b0;
        end else if (word_en) begin
            word          <= word + 8'd1;
            window        <= window_next;
            rep_en        <= window_next && (word < 8'd64);
            cal_sel       <= !window_next ? 2'b00 :
                             word < 8'd32 ? 2'b01 :
                             word < 8'd64 ? 2'b10 : 2'b00;
            cmp_clk       <= window_next && !word[0]
                          && ((word >= 8'd2 && word < 8'd32) || (word >= 8'd34 && word < 8'd64));
            read_pu_word  <= window_next && !word[0] && (word >= 8'd4)  && (word <= 8'd32);
            read_pd_word  <= window_next && !word[0] && (word >= 8'd36) && (word <= 8'd64);
            majority_word <= window_next && (word == 8'd65);
            step_word     <= window_next && (word == 8'd66);
            check_word    <= window_next && (word == 8'd67);
        end
    end

    // majorities of 15
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pu_ones  <= '0;
            pd_ones  <= '0;
            pu_lower <= 1'b0;
            pd_raise <= 1'b0;
        end else if (!run) begin
            pu_ones <= '0;
            pd_ones <= '0;
        end else begin
            if (read_pu)
                pu_ones <= pu_ones + {3'd0, decision};
            if (read_pd)
                pd_ones <= pd_ones + {3'd0, decision};
            if (take_majority) begin
                pu_lower <= pu_ones >= 4'd8;
                pd_raise <= pd_ones >= 4'd8;
                pu_ones  <= '0;
                pd_ones  <= '0;
            end
        end
    end

    // one step a code an update
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pu_code       <= START_CODE;
            pd_code       <= START_CODE;
            pu_history    <= '0;
            pd_history    <= '0;
            history_count <= '0;
            updates       <= '0;
        end else begin
            if (!run) begin
                pu_code       <= START_CODE;
                pd_code       <= START_CODE;
                history_count <= '0;
                updates       <= '0;
            end else if (step_codes) begin
                if (pu_lower && pu_code != 4'd0)
                    pu_code <= pu_code - 4'd1;
                else if (!pu_lower && pu_code != 4'd15)
                    pu_code <= pu_code + 4'd1;

                if (pd_raise && pd_code != 4'd15)
                    pd_code <= pd_code + 4'd1;
                else if (!pd_raise && pd_code != 4'd0)
                    pd_code <= pd_code - 4'd1;

                pu_history <= {pu_history[1:0], !pu_lower};
                pd_history <= {pd_history[1:0], pd_raise};
                if (history_count != 2'd3)
                    history_count <= history_count + 2'd1;
                updates <= updates + 16'd1;
            end

            if (force_pu)
                pu_code <= forced_pu;
            if (force_pd)
                pd_code <= forced_pd;
        end
    end

    // settling and rail flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pu_rail_count <= '0;
            pd_rail_count <= '0;
            pu_settled    <= 1'b0;
            pd_settled    <= 1'b0;
            updated       <= 1'b0;
            rail_error    <= 1'b0;
        end else begin
            updated    <= 1'b0;
            rail_error <= 1'b0;

            if (!run) begin
                pu_rail_count <= '0;
                pd_rail_count <= '0;
                pu_settled    <= 1'b0;
                pd_settled    <= 1'b0;
            end else if (check_codes) begin
                if (!pu_rail || force_pu)
                    pu_rail_count <= '0;
                else if (pu_rail_count != 5'd16)
                    pu_rail_count <= pu_rail_count + 5'd1;

                if (!pd_rail || force_pd)
                    pd_rail_count <= '0;
                else if (pd_rail_count != 5'd16)
                    pd_rail_count <= pd_rail_count + 5'd1;

                pu_settled <= force_pu || (pu_reversed && !pu_rail);
                pd_settled <= force_pd || (pd_reversed && !pd_rail);
                updated    <= 1'b1;

                // repeats every update while a code stays at its rail, so a cleared flag comes back
                rail_error <= (pu_rail && !force_pu && pu_rail_count >= 5'd15)
                           || (pd_rail && !force_pd && pd_rail_count >= 5'd15);
            end
        end
    end

endmodule
