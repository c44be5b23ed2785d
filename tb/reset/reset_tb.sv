`timescale 1ps/1ps

module reset_tb;

    localparam int CK0_PS = 160;
    localparam int CLK_SER_PS = 640;
    localparam int START_EDGES = 9;
    localparam int RUN_CYCLES = 600;

    logic        clk_ser = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic [5:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic        reg_re = 1'b0;
    logic [31:0] tx_word = 32'h1234_5678;
    logic        cmp_out = 1'b0;
    logic        scan_done = 1'b0;
    logic [15:0] scan_errors = '0;

    logic [31:0] reg_rdata;
    logic        word_clk;
    logic [15:0] ser_d;
    logic [3:0]  pu_code, pd_code;
    logic [31:0] slice_sel;
    logic [5:0]  cmp_trim;
    logic        cmp_clk;
    logic [1:0]  cal_sel;
    logic        rep_en;
    logic        scan_req;
    logic [5:0]  scan_thr;
    logic        link_ready;
    logic [4:0]  err;

    logic [15:0] noise = 16'hace1;
    int          cycle;

    thrisk_digital dut (.*);

    // clk_ser stops while the analog top holds its dividers in reset
    always begin
        #(CLK_SER_PS / 2);
        if (clock_on)
            clk_ser = !clk_ser;
        else
            clk_ser = 1'b0;
    end

    // comparator and receiver stand-ins, so that every input moves
    always @(posedge clk_ser) begin
        noise   <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
        cmp_out <= noise[0];
        tx_word <= {tx_word[30:0], tx_word[31] ^ noise[3]};
        reg_re  <= 1'b1;
        reg_addr <= reg_addr + 6'd1;
        scan_done   <= scan_req;
        scan_errors <= noise;
    end

    task automatic check_known(input string when);
        if ($isunknown({reg_rdata, word_clk, ser_d, pu_code, pd_code, slice_sel, cmp_trim,
                        cmp_clk, cal_sel, rep_en, scan_req, scan_thr, link_ready, err}))
            $fatal(1, "reset test failed: unknown output %s (reg_rdata %h word_clk %b ser_d %h pu %h pd %h slice_sel %h trim %h cmp_clk %b cal_sel %b rep_en %b scan_req %b scan_thr %h link_ready %b err %b)",
                   when, reg_rdata, word_clk, ser_d, pu_code, pd_code, slice_sel, cmp_trim,
                   cmp_clk, cal_sel, rep_en, scan_req, scan_thr, link_ready, err);
    endtask

    task automatic check_reset_values(input string when);
        check_known(when);
        if (pu_code !== 4'd7 || pd_code !== 4'd7 || cmp_trim !== 6'd32 || cmp_clk !== 1'b0
            || rep_en !== 1'b0 || scan_req !== 1'b0 || link_ready !== 1'b0 || err !== 5'd0)
            $fatal(1, "reset test failed: wrong reset value %s (pu %0d pd %0d trim %0d cmp_clk %b rep_en %b scan_req %b link_ready %b err %b)",
                   when, pu_code, pd_code, cmp_trim, cmp_clk, rep_en, scan_req, link_ready, err);
    endtask

    task automatic reset_and_run(input string name);
        int edges;
        bit toggled;

        // assert with the clock stopped
        clock_on = 1'b0;
        #(CLK_SER_PS);
        rst_n = 1'b0;
        #(4 * CLK_SER_PS);
        check_reset_values({"during ", name});

        // release, clk_ser starts after the divider delay
        rst_n = 1'b1;
        #(START_EDGES * CK0_PS);
        check_reset_values({"after release, ", name});
        clock_on = 1'b1;

        // the logic leaves reset within 4 clk_ser edges
        toggled = 1'b0;
        for (edges = 1; edges <= 4; edges++) begin
            @(posedge clk_ser);
            #1;
            if (word_clk === 1'b1)
                toggled = 1'b1;
        end
        if (!toggled)
            $fatal(1, "reset test failed: word_clk did not start within 4 clk_ser edges after %s", name);

        for (cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk_ser);
            check_known($sformatf("in cycle %0d after %s", cycle, name));
        end
    endtask

    initial begin
        reset_and_run("power-up reset");
        reset_and_run("reset in traffic");
        $display("reset test passed");
        $finish;
    end

endmodule
