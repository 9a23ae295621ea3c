// Placeholder boost table: code_a = code_b = index, not from buffer-bench runs; the table generator replaces this file.
module emph_table (
    input  logic [4:0] index,
    output logic [4:0] code_a,
    output logic [4:0] code_b
);

    assign code_a = index;
    assign code_b = index;

endmodule
