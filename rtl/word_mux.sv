// 64:32 flop-and-mux on the 312.5 MHz clock, low half first
module word_mux (
    input  logic        clk_word,
    input  logic        clk_mux,
    input  logic        word_rst_n,
    input  logic        mux_rst_n,
    input  logic [63:0] word,
    output logic [31:0] data
);

    // word clock toggle, seen one half word later in the mux domain
    logic word_toggle;
    logic toggle_seen;
    logic [31:0] high_half;
    logic mid_word;

    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n)
            word_toggle <= 1'b0;
        else
            word_toggle <= ~word_toggle;

    // The mux edge that coincides with a word edge still sees the old toggle, so a
    // difference marks the edge in the middle of a word. The word is taken there,
    // half a word after it was launched. Only the first edge after reset can be
    // misread, while the data is still held off.
    assign mid_word = word_toggle ^ toggle_seen;

    always_ff @(posedge clk_mux or negedge mux_rst_n)
        if (!mux_rst_n) begin
            toggle_seen <= 1'b0;
            high_half   <= '0;
            data        <= '0;
        end else begin
            toggle_seen <= word_toggle;
            if (mid_word) begin
                data      <= word[31:0];
                high_half <= word[63:32];
            end else begin
                data <= high_half;
            end
        end

endmodule
