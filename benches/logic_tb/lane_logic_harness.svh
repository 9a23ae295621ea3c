// clocks and outputs of lane_logic, shared by both testbenches

// The word clock is divided from the mux clock with a nonblocking assignment, so both
// rise together and the mux flops sample before any word flop has moved, as in silicon.
logic clk_mux = 1'b0;
logic clk_word = 1'b0;
always #1.6 clk_mux = ~clk_mux;
always @(posedge clk_mux) clk_word <= ~clk_word;

logic [31:0] reg_rdata;
logic [31:0] data32;
logic        data_en;
logic        bias_en;
logic [6:0]  swing_code;
logic [6:0]  replica_code;
logic        replica_one;
logic        cmp_cross;
logic        cmp_clk;
logic        en_a;
logic        en_b;
logic [4:0]  code_a;
logic [4:0]  code_b;
logic        cal_done;
logic        cal_fail;
logic        loop_fault;
