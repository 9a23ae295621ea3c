// Register block on the word clock: writes land at the next word edge, reads are combinational.
module lane_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic [31:0] wdata,
    input  logic        write,
    output logic [31:0] rdata,

    output logic        tx_en,
    output logic        prbs_en,
    output logic        loop_en,
    output logic [1:0]  emph_mode,
    output logic        swing_override,
    output logic [6:0]  override_code,
    output logic [6:0]  window_min,
    output logic [6:0]  window_max,
    output logic [4:0]  boost_index,
    output logic [15:0] settle_cycles,
    output logic [15:0] cal_timeout,

    input  logic [6:0]  swing_code,
    input  logic [4:0]  code_a,
    input  logic [4:0]  code_b,
    input  logic [1:0]  state,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        loop_fault,
    input  logic        emph_capped,
    input  logic [6:0]  trained_code,
    input  logic [6:0]  replica_code,
    input  logic [27:0] trips
);

    localparam logic [2:0] CTRL         = 3'd0;
    localparam logic [2:0] SWING        = 3'd1;
    localparam logic [2:0] SWING_WINDOW = 3'd2;
    localparam logic [2:0] EMPH         = 3'd3;
    localparam logic [2:0] STATUS       = 3'd4;
    localparam logic [2:0] TRIPS        = 3'd5;
    localparam logic [2:0] TIMING       = 3'd6;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tx_en          <= 1'b1;
            prbs_en        <= 1'b1;
            loop_en        <= 1'b1;
            emph_mode      <= 2'd0;
            swing_override <= 1'b0;
            override_code  <= 7'd64;
            window_min     <= 7'd12;
            window_max     <= 7'd116;
            boost_index    <= 5'd0;
            settle_cycles  <= 16'd4096;
            cal_timeout    <= 16'd2048;
        end else if (write) begin
            case (addr)
                CTRL: begin
                    tx_en          <= wdata[0];
                    prbs_en        <= wdata[1];
                    loop_en        <= wdata[2];
                    emph_mode      <= wdata[4:3];
                    swing_override <= wdata[5];
                end
                SWING:
                    override_code <= wdata[6:0];
                SWING_WINDOW: begin
                    window_min <= wdata[6:0];
                    window_max <= wdata[14:8];
                end
                EMPH:
                    boost_index <= wdata[4:0];
                TIMING: begin
                    settle_cycles <= wdata[15:0];
                    cal_timeout   <= wdata[31:16];
                end
                default: ;
            endcase
        end

    logic [31:0] trips_word;
    assign trips_word = {1'b0, trips[27:21], 1'b0, trips[20:14], 1'b0, trips[13:7], 1'b0, trips[6:0]};

    always_comb begin
        rdata = '0;
        case (addr)
            CTRL:         rdata = {26'd0, swing_override, emph_mode, loop_en, prbs_en, tx_en};
            SWING:        rdata = {25'd0, swing_code};
            SWING_WINDOW: rdata = {17'd0, window_max, 1'b0, window_min};
            EMPH:         rdata = {11'd0, code_b, 3'd0, code_a, 3'd0, boost_index};
            STATUS:       rdata = {9'd0, trained_code, 1'b0, replica_code, 2'd0, emph_capped, loop_fault,
                                   cal_fail, cal_done, state};
            TRIPS:        rdata = trips_word;
            TIMING:       rdata = {cal_timeout, settle_cycles};
            default:      rdata = '0;
        endcase
    end

endmodule
