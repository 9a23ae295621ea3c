// Lane logic: registers, bring-up, swing loop, emphasis control and the PRBS7 data path.
// After reset the sequencer lets the bias settle, the loop calibrates the swing code against
// the replica comparator, and in ready the data and the background loop are enabled. Every
// control output is registered on the word clock, so a register write reaches the analog
// side at a word boundary and never restarts calibration.
module lane_logic (
    input  logic        clk_word,
    input  logic        clk_mux,
    input  logic        rst_n,

    input  logic [63:0] tx_data,

    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    output logic [31:0] reg_rdata,

    output logic [31:0] data32,
    output logic        data_en,
    output logic        bias_en,

    output logic [6:0]  swing_code,
    output logic [6:0]  replica_code,
    output logic        replica_one,
    output logic        cmp_cross,
    output logic        cmp_clk,
    input  logic        cmp_out,

    output logic        en_a,
    output logic        en_b,
    output logic [4:0]  code_a,
    output logic [4:0]  code_b,

    output logic        cal_done,
    output logic        cal_fail,
    output logic        loop_fault
);

    localparam logic [1:0] EMPH_SINGLE = 2'd1;
    localparam logic [1:0] EMPH_DOUBLE = 2'd2;

    // Stage 4 is rated for the top index only up to a swing bound, because there the pad peak
    // is 2.74 times the low-frequency amplitude. Index 25 (codes 25 and 25 in the diagonal
    // table) gives each path 25.5/32 of the main tail against 31.5/32, so the linear peak
    // 1 + Ie/Ic in double mode falls from 2.97 to 2.59, 1.2 dB, with room for the compression
    // at the top index. It acts on loop_fault and above the trained window.
    localparam logic [4:0] EMPH_CAP = 5'd25;

    // resets, released on each clock
    logic word_rst_n;
    logic mux_rst_n;

    reset_sync u_word_reset (
        .clk        (clk_word),
        .rst_n      (rst_n),
        .rst_sync_n (word_rst_n)
    );

    reset_sync u_mux_reset (
        .clk        (clk_mux),
        .rst_n      (word_rst_n),
        .rst_sync_n (mux_rst_n)
    );

    // registers
    logic        tx_en;
    logic        prbs_en;
    logic        loop_en;
    logic [1:0]  emph_mode;
    logic        swing_override;
    logic [6:0]  override_code;
    logic [6:0]  window_min;
    logic [6:0]  window_max;
    logic [4:0]  boost_index;
    logic [15:0] settle_cycles;
    logic [15:0] cal_timeout;
    logic [1:0]  state;
    logic [27:0] trips;
    logic [4:0]  table_a;
    logic [4:0]  table_b;
    logic [6:0]  trained_code;
    logic        above_margin;
    logic        emph_capped;

    lane_regs u_regs (
        .clk            (clk_word),
        .rst_n          (word_rst_n),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .write          (reg_write),
        .rdata          (reg_rdata),
        .tx_en          (tx_en),
        .prbs_en        (prbs_en),
        .loop_en        (loop_en),
        .emph_mode      (emph_mode),
        .swing_override (swing_override),
        .override_code  (override_code),
        .window_min     (window_min),
        .window_max     (window_max),
        .boost_index    (boost_index),
        .settle_cycles  (settle_cycles),
        .cal_timeout    (cal_timeout),
        .swing_code     (swing_code),
        .code_a         (table_a),
        .code_b         (table_b),
        .state          (state),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .loop_fault     (loop_fault),
        .emph_capped    (emph_capped),
        .trained_code   (trained_code),
        .replica_code   (replica_code),
        .trips          (trips)
    );

    // bring-up
    logic calibrate;
    logic ready;
    logic decision;
    logic cal_ok;

    bringup u_bringup (
        .clk           (clk_word),
        .rst_n         (word_rst_n),
        .settle_cycles (settle_cycles),
        .cal_timeout   (cal_timeout),
        .decision      (decision),
        .cal_ok        (cal_ok),
        .state         (state),
        .bias_en       (bias_en),
        .calibrate     (calibrate),
        .ready         (ready),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail)
    );

    // comparator and swing loop
    logic cmp_sync;

    sync2 u_cmp_sync (
        .clk   (clk_word),
        .rst_n (word_rst_n),
        .d     (cmp_out),
        .q     (cmp_sync)
    );

    swing_loop u_loop (
        .clk             (clk_word),
        .rst_n           (word_rst_n),
        .calibrate       (calibrate),
        .track           (ready && loop_en),
        .fault_clear     (!loop_en),
        .hold_reset_code (!ready && !calibrate),
        .override        (ready && swing_override),
        .override_code   (override_code),
        .window_min      (window_min),
        .window_max      (window_max),
        .cmp_sync        (cmp_sync),
        .cmp_clk         (cmp_clk),
        .replica_one     (replica_one),
        .cmp_cross       (cmp_cross),
        .replica_code    (replica_code),
        .main_code       (swing_code),
        .trips           (trips),
        .decision        (decision),
        .cal_ok          (cal_ok),
        .loop_fault      (loop_fault),
        .trained_code    (trained_code),
        .above_margin    (above_margin)
    );

    // emphasis, capped on loop_fault and above the trained window; EMPH keeps what was written
    logic [4:0] table_index;

    assign emph_capped = loop_fault || above_margin;
    assign table_index = emph_capped && boost_index > EMPH_CAP ? EMPH_CAP : boost_index;

    emph_table u_emph_table (
        .index  (table_index),
        .code_a (table_a),
        .code_b (table_b)
    );

    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n) begin
            en_a   <= 1'b0;
            en_b   <= 1'b0;
            code_a <= '0;
            code_b <= '0;
        end else begin
            en_a   <= emph_mode == EMPH_SINGLE || emph_mode == EMPH_DOUBLE;
            en_b   <= emph_mode == EMPH_DOUBLE;
            code_a <= table_a;
            code_b <= table_b;
        end

    // data path
    logic [63:0] prbs_word;
    logic [63:0] word;

    assign data_en = ready && tx_en;

    prbs7_gen u_prbs (
        .clk     (clk_word),
        .rst_n   (word_rst_n),
        .advance (data_en && prbs_en),
        .word    (prbs_word)
    );

    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n)
            word <= '0;
        else if (data_en)
            word <= prbs_en ? prbs_word : tx_data;
        else
            word <= '0;

    word_mux u_mux (
        .clk_word   (clk_word),
        .clk_mux    (clk_mux),
        .word_rst_n (word_rst_n),
        .mux_rst_n  (mux_rst_n),
        .word       (word),
        .data       (data32)
    );

endmodule
