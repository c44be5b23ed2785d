module thrisk_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [31:0] reg_rdata,

    output logic        auto_start,
    output logic        step_mode,
    output logic [1:0]  prbs_mode,
    output logic        hold,
    output logic        force_pu,
    output logic        force_pd,
    output logic        force_trim,
    output logic        force_taps,
    output logic [3:0]  forced_pu,
    output logic [3:0]  forced_pd,
    output logic [5:0]  forced_trim,
    output logic [1:0]  forced_pre,
    output logic [2:0]  forced_post,
    output logic        start,
    output logic        step,
    output logic [4:0]  err_clear,

    input  logic        link_ready,
    input  logic        waiting,
    input  logic [2:0]  state,
    input  logic [4:0]  err,
    input  logic        pu_settled,
    input  logic        pd_settled,
    input  logic        loop_run,
    input  logic [3:0]  pu_code,
    input  logic [3:0]  pd_code,
    input  logic [5:0]  cmp_trim,
    input  logic [1:0]  pre,
    input  logic [2:0]  post,
    input  logic [1:0]  best_pre,
    input  logic [2:0]  best_post,
    input  logic [5:0]  best_span,
    input  logic [15:0] updates,
    input  logic [5:0]  cal_updates
);

    localparam logic [5:0] ADDR_CONTROL  = 6'h00;
    localparam logic [5:0] ADDR_COMMAND  = 6'h01;
    localparam logic [5:0] ADDR_STATUS   = 6'h02;
    localparam logic [5:0] ADDR_CODES    = 6'h03;
    localparam logic [5:0] ADDR_OVERRIDE = 6'h04;
    localparam logic [5:0] ADDR_SEARCH   = 6'h05;
    localparam logic [5:0] ADDR_LOOP     = 6'h06;

    logic [31:0] control, override, read_value;

    assign auto_start  = control[0];
    assign step_mode   = control[1];
    assign prbs_mode   = control[3:2];
    assign hold        = control[4];
    assign force_pu    = control[5];
    assign force_pd    = control[6];
    assign force_trim  = control[7];
    assign force_taps  = control[8];

    assign forced_pu   = override[3:0];
    assign forced_pd   = override[7:4];
    assign forced_trim = override[13:8];
    assign forced_pre  = override[17:16];
    assign forced_post = override[22:20];

    // error flags clear on the write edge itself
    assign err_clear = (reg_we && reg_addr == ADDR_STATUS) ? reg_wdata[12:8] : 5'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control  <= 32'h0000_0001;
            override <= 32'h0000_2077;
            start    <= 1'b0;
            step     <= 1'b0;
        end else begin
            start <= reg_we && reg_addr == ADDR_COMMAND && reg_wdata[0];
            step  <= reg_we && reg_addr == ADDR_COMMAND && reg_wdata[1];
            if (reg_we && reg_addr == ADDR_CONTROL)
                control <= reg_wdata & 32'h0000_01ff;
            if (reg_we && reg_addr == ADDR_OVERRIDE)
                override <= reg_wdata & 32'h0073_3fff;
        end
    end

    always_comb begin
        read_value = '0;
        case (reg_addr)
            ADDR_CONTROL:  read_value = control;
            ADDR_STATUS:   read_value = {13'd0, loop_run, pd_settled, pu_settled,
                                         3'd0, err, 1'b0, state, 2'd0, waiting, link_ready};
            ADDR_CODES:    read_value = {9'd0, post, 2'd0, pre, 2'd0, cmp_trim, pd_code, pu_code};
            ADDR_OVERRIDE: read_value = override;
            ADDR_SEARCH:   read_value = {18'd0, best_span, 1'b0, best_post, 2'd0, best_pre};
            ADDR_LOOP:     read_value = {10'd0, cal_updates, updates};
            default:       read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else if (reg_re)
            reg_rdata <= read_value;
    end

endmodule
