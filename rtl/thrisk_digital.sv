module thrisk_digital (
    input  logic        clk_ser,
    input  logic        rst_n,

    input  logic [5:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [31:0] reg_rdata,

    input  logic [31:0] tx_word,
    output logic        word_clk,
    output logic [15:0] ser_d,

    output logic [3:0]  pu_code,
    output logic [3:0]  pd_code,
    output logic [31:0] slice_sel,
    output logic [5:0]  cmp_trim,
    output logic        cmp_clk,
    output logic [1:0]  cal_sel,
    output logic        rep_en,
    input  logic        cmp_out,

    output logic        scan_req,
    output logic [5:0]  scan_thr,
    input  logic        scan_done,
    input  logic [15:0] scan_errors,

    output logic        link_ready,
    output logic [4:0]  err
);

    logic        rst_sync_n;
    logic        word_en;
    logic        decision;

    logic        auto_start, step_mode, hold;
    logic [1:0]  prbs_mode;
    logic        force_pu, force_pd, force_trim, force_taps;
    logic [3:0]  forced_pu, forced_pd;
    logic [5:0]  forced_trim;
    logic [1:0]  forced_pre;
    logic [2:0]  forced_post;
    logic        start, step;
    logic [4:0]  err_clear;

    logic [2:0]  state;
    logic        waiting;
    logic        trim_active, loop_run, search_active;
    logic [5:0]  cal_updates;

    logic        trim_clk, trim_done, trim_stuck;
    logic        loop_clk, loop_rep_en;
    logic [1:0]  loop_cal_sel;
    logic        updated, pu_settled, pd_settled, rail_error;
    logic [15:0] updates;

    logic [1:0]  pre, best_pre;
    logic [2:0]  post, best_post;
    logic [5:0]  best_span;
    logic        search_done, search_found, search_silent;

    // reset and word phase
    thrisk_reset_sync reset_sync (
        .clk        (clk_ser),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    always_ff @(posedge clk_ser or negedge rst_sync_n) begin
        if (!rst_sync_n)
            word_clk <= 1'b0;
        else
            word_clk <= !word_clk;
    end

    assign word_en = !word_clk;

    // registers
    thrisk_regs regs (
        .clk         (clk_ser),
        .rst_n       (rst_sync_n),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_re      (reg_re),
        .reg_rdata   (reg_rdata),
        .auto_start  (auto_start),
        .step_mode   (step_mode),
        .prbs_mode   (prbs_mode),
        .hold        (hold),
        .force_pu    (force_pu),
        .force_pd    (force_pd),
        .force_trim  (force_trim),
        .force_taps  (force_taps),
        .forced_pu   (forced_pu),
        .forced_pd   (forced_pd),
        .forced_trim (forced_trim),
        .forced_pre  (forced_pre),
        .forced_post (forced_post),
        .start       (start),
        .step        (step),
        .err_clear   (err_clear),
        .link_ready  (link_ready),
        .waiting     (waiting),
        .state       (state),
        .err         (err),
        .pu_settled  (pu_settled),
        .pd_settled  (pd_settled),
        .loop_run    (loop_run),
        .pu_code     (pu_code),
        .pd_code     (pd_code),
        .cmp_trim    (cmp_trim),
        .pre         (pre),
        .post        (post),
        .best_pre    (best_pre),
        .best_post   (best_post),
        .best_span   (best_span),
        .updates     (updates),
        .cal_updates (cal_updates)
    );

    // data path
    thrisk_tx_data tx_data (
        .clk       (clk_ser),
        .rst_n     (rst_sync_n),
        .word_en   (word_en),
        .prbs_mode (prbs_mode),
        .tx_word   (tx_word),
        .ser_d     (ser_d)
    );

    // bring-up
    thrisk_sequencer sequencer (
        .clk           (clk_ser),
        .rst_n         (rst_sync_n),
        .auto_start    (auto_start),
        .step_mode     (step_mode),
        .start         (start),
        .step          (step),
        .err_clear     (err_clear),
        .trim_done     (trim_done),
        .trim_stuck    (trim_stuck),
        .updated       (updated),
        .pu_settled    (pu_settled),
        .pd_settled    (pd_settled),
        .rail_error    (rail_error),
        .search_done   (search_done),
        .search_found  (search_found),
        .search_silent (search_silent),
        .state         (state),
        .waiting       (waiting),
        .err           (err),
        .link_ready    (link_ready),
        .trim_active   (trim_active),
        .loop_run      (loop_run),
        .search_active (search_active),
        .cal_updates   (cal_updates)
    );

    // comparator
    thrisk_sync cmp_sync (
        .clk   (clk_ser),
        .rst_n (rst_sync_n),
        .d     (cmp_out),
        .q     (decision)
    );

    thrisk_offset_trim offset_trim (
        .clk         (clk_ser),
        .rst_n       (rst_sync_n),
        .word_en     (word_en),
        .active      (trim_active),
        .decision    (decision),
        .force_trim  (force_trim),
        .forced_trim (forced_trim),
        .cmp_trim    (cmp_trim),
        .cmp_clk     (trim_clk),
        .done        (trim_done),
        .stuck       (trim_stuck)
    );

    thrisk_zcal_loop zcal_loop (
        .clk        (clk_ser),
        .rst_n      (rst_sync_n),
        .word_en    (word_en),
        .run        (loop_run),
        .hold       (hold),
        .decision   (decision),
        .force_pu   (force_pu),
        .force_pd   (force_pd),
        .forced_pu  (forced_pu),
        .forced_pd  (forced_pd),
        .pu_code    (pu_code),
        .pd_code    (pd_code),
        .cmp_clk    (loop_clk),
        .rep_en     (loop_rep_en),
        .cal_sel    (loop_cal_sel),
        .updated    (updated),
        .pu_settled (pu_settled),
        .pd_settled (pd_settled),
        .rail_error (rail_error),
        .updates    (updates)
    );

    // one register stage keeps cmp_clk, rep_en and cal_sel aligned and free of glitches
    always_ff @(posedge clk_ser or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            cmp_clk <= 1'b0;
            rep_en  <= 1'b0;
            cal_sel <= 2'b00;
        end else begin
            cmp_clk <= trim_clk | loop_clk;
            rep_en  <= loop_rep_en;
            cal_sel <= loop_cal_sel;
        end
    end

    // tap search and slice map
    thrisk_tap_search tap_search (
        .clk         (clk_ser),
        .rst_n       (rst_sync_n),
        .word_en     (word_en),
        .active      (search_active),
        .force_taps  (force_taps),
        .forced_pre  (forced_pre),
        .forced_post (forced_post),
        .scan_done   (scan_done),
        .scan_errors (scan_errors),
        .pre         (pre),
        .post        (post),
        .scan_req    (scan_req),
        .scan_thr    (scan_thr),
        .done        (search_done),
        .found       (search_found),
        .silent      (search_silent),
        .best_pre    (best_pre),
        .best_post   (best_post),
        .best_span   (best_span)
    );

    always_ff @(posedge clk_ser or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            slice_sel <= '0;
        end else begin
            for (int slice = 0; slice < 16; slice++) begin
                if (slice < int'(pre))
                    slice_sel[2 * slice +: 2] <= 2'b01;
                else if (slice >= 16 - int'(post))
                    slice_sel[2 * slice +: 2] <= 2'b10;
                else
                    slice_sel[2 * slice +: 2] <= 2'b00;
            end
        end
    end

endmodule
