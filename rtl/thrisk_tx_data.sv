module thrisk_tx_data (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_en,
    input  logic [1:0]  prbs_mode,
    input  logic [31:0] tx_word,
    output logic [15:0] ser_d
);

    logic [31:0] prbs_word;
    logic [31:0] word;
    logic        use_prbs;

    thrisk_prbs prbs (
        .clk     (clk),
        .rst_n   (rst_n),
        .word_en (word_en),
        .mode    (prbs_mode),
        .word    (prbs_word)
    );

    assign use_prbs = (prbs_mode == 2'd1) || (prbs_mode == 2'd2);

    // word capture and 32:16
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word  <= '0;
            ser_d <= '0;
        end else if (word_en) begin
            word  <= use_prbs ? prbs_word : tx_word;
            ser_d <= word[31:16];
        end else begin
            ser_d <= word[15:0];
        end
    end

endmodule
