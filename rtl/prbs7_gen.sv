// PRBS7 word source, 64 bits a word clock, LSB sent first
module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        advance,
    output logic [63:0] word
);

    // the next 71 bits from a 7-bit start, b[n] = b[n-6] ^ b[n-7]
    function automatic logic [70:0] extend(input logic [6:0] first);
        logic [70:0] stream;
        stream[6:0] = first;
        for (int n = 7; n < 71; n++)
            stream[n] = stream[n - 6] ^ stream[n - 7];
        return stream;
    endfunction

    // The recurrence is linear, so the 71 bits are the sum of the streams of each set state
    // bit. Constant streams keep the simulator from unrolling the recurrence every word.
    localparam logic [70:0] STREAM0 = extend(7'h01);
    localparam logic [70:0] STREAM1 = extend(7'h02);
    localparam logic [70:0] STREAM2 = extend(7'h04);
    localparam logic [70:0] STREAM3 = extend(7'h08);
    localparam logic [70:0] STREAM4 = extend(7'h10);
    localparam logic [70:0] STREAM5 = extend(7'h20);
    localparam logic [70:0] STREAM6 = extend(7'h40);

    // state holds the next seven bits to send
    logic [6:0]  state;
    logic [70:0] bits;

    assign bits = ({71{state[0]}} & STREAM0) ^ ({71{state[1]}} & STREAM1)
                ^ ({71{state[2]}} & STREAM2) ^ ({71{state[3]}} & STREAM3)
                ^ ({71{state[4]}} & STREAM4) ^ ({71{state[5]}} & STREAM5)
                ^ ({71{state[6]}} & STREAM6);
    assign word = bits[63:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= 7'h7f;
        else if (advance)
            state <= bits[70:64];

endmodule
