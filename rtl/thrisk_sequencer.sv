module thrisk_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       auto_start,
    input  logic       step_mode,
    input  logic       start,
    input  logic       step,
    input  logic [4:0] err_clear,
    input  logic       trim_done,
    input  logic       trim_stuck,
    input  logic       updated,
    input  logic       pu_settled,
    input  logic       pd_settled,
    input  logic       rail_error,
    input  logic       search_done,
    input  logic       search_found,
    input  logic       search_silent,
    output logic [2:0] state,
    output logic       waiting,
    output logic [4:0] err,
    output logic       link_ready,
    output logic       trim_active,
    output logic       loop_run,
    output logic       search_active,
    output logic [5:0] cal_updates
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] TRIM   = 3'd1;
    localparam logic [2:0] CAL    = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] READY  = 3'd4;
    localparam logic [2:0] FAIL   = 3'd5;

    localparam logic [5:0] CAL_TIMEOUT = 6'd32;

    logic [2:0] next_state;
    logic [4:0] events, next_err;
    logic       cal_ok, restart, advance, finished, timeout;

    assign advance = !step_mode || step;
    assign timeout = updated && !(pu_settled && pd_settled) && (cal_updates == CAL_TIMEOUT - 6'd1);

    // error events
    assign events[0] = (state == TRIM) && trim_done && trim_stuck;
    assign events[1] = (state == CAL) && !cal_ok && timeout;
    assign events[2] = rail_error;
    assign events[3] = (state == SEARCH) && search_done && search_silent;
    assign events[4] = (state == SEARCH) && search_done && !search_found && !search_silent;

    assign next_err = start ? 5'd0 : (err & ~err_clear) | events;

    always_comb begin
        finished = 1'b0;
        case (state)
            TRIM:    finished = trim_done && !trim_stuck;
            CAL:     finished = cal_ok;
            SEARCH:  finished = search_done && search_found;
            default: ;
        endcase
    end

    // a start passes through idle for a cycle so that the stages drop their old results
    always_comb begin
        next_state = state;
        if (start) begin
            next_state = IDLE;
        end else begin
            case (state)
                IDLE:
                    if (auto_start || restart)
                        next_state = TRIM;
                TRIM, CAL, SEARCH:
                    if (events != 5'd0)
                        next_state = FAIL;
                    else if (finished && advance)
                        next_state = state + 3'd1;
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            err           <= '0;
            link_ready    <= 1'b0;
            waiting       <= 1'b0;
            cal_ok        <= 1'b0;
            cal_updates   <= '0;
            restart       <= 1'b0;
            loop_run      <= 1'b0;
            trim_active   <= 1'b0;
            search_active <= 1'b0;
        end else begin
            state         <= next_state;
            err           <= next_err;
            link_ready    <= (next_state == READY) && (next_err == 5'd0);
            waiting       <= step_mode && finished && !advance && (next_state == state);
            trim_active   <= next_state == TRIM;
            search_active <= next_state == SEARCH;

            if (start)
                restart <= 1'b1;
            else if (state == IDLE)
                restart <= 1'b0;

            // the loop runs from calibration on, whatever the sequencer does next
            if (start)
                loop_run <= 1'b0;
            else if (state == TRIM && next_state == CAL)
                loop_run <= 1'b1;

            if (state != CAL && next_state == CAL)
                cal_updates <= '0;
            else if (state == CAL && updated && !cal_ok && cal_updates != 6'd63)
                cal_updates <= cal_updates + 6'd1;

            if (next_state != CAL)
                cal_ok <= 1'b0;
            else if (state == CAL && updated && pu_settled && pd_settled)
                cal_ok <= 1'b1;
        end
    end

endmodule
