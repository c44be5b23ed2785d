module thrisk_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_en,
    input  logic [1:0]  mode,
    output logic [31:0] word
);

    localparam logic [1:0] MODE_PRBS7  = 2'd1;
    localparam logic [1:0] MODE_PRBS31 = 2'd2;

    logic [6:0]  state7, next7;
    logic [30:0] state31, next31;
    logic [31:0] word7, word31;

    // 32 steps a word, bit 0 first
    function automatic logic [38:0] prbs7_word(input logic [6:0] state);
        logic [31:0] bits;
        for (int i = 0; i < 32; i++) begin
            bits[i] = state[6] ^ state[5];
            state = {state[5:0], bits[i]};
        end
        return {state, bits};
    endfunction

    function automatic logic [62:0] prbs31_word(input logic [30:0] state);
        logic [31:0] bits;
        for (int i = 0; i < 32; i++) begin
            bits[i] = state[30] ^ state[27];
            state = {state[29:0], bits[i]};
        end
        return {state, bits};
    endfunction

    assign {next7, word7}   = prbs7_word(state7);
    assign {next31, word31} = prbs31_word(state31);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state7  <= '1;
            state31 <= '1;
        end else begin
            if (mode != MODE_PRBS7)
                state7 <= '1;
            else if (word_en)
                state7 <= next7;

            if (mode != MODE_PRBS31)
                state31 <= '1;
            else if (word_en)
                state31 <= next31;
        end
    end

    assign word = (mode == MODE_PRBS31) ? word31 : word7;

endmodule
